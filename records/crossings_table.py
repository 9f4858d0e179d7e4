#!/usr/bin/env python3
"""Crossings record"""

import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "build" / "crossings" / "crossings_all.toml"
RECORD = ROOT / "doc" / "crossings.rst"

# Read the rows and the crossings
config = tomllib.loads(CONFIG.read_text())
specs = {row["name"]: row for row in config["spec"]}
corners = [corner["name"] for corner in config["corner"]]
benches = [bench["name"] for bench in config["bench"]]

# Take the worst figure of each row at each crossing
worst = {}
for bench in benches:
    table = ROOT / "build" / "signoff" / f"crossings_all.sim.{bench}" / "spec" / "values.csv"
    if not table.exists():
        sys.exit(f"crossings_table.py: no run of {bench} under build/signoff")
    with table.open() as handle:
        for line in csv.DictReader(handle):
            spec = specs[line["row"]]
            corner = line["where"].split()[0]
            value = float(line["value"])
            key = (line["row"], corner)
            low, high = worst.get(key, (value, value))
            worst[key] = (min(low, value), max(high, value))

# Check that every row has a figure at every crossing it applies to
missing = [f"{row} at {corner}" for row, spec in specs.items() for corner in spec.get("corners", corners)
           if (row, corner) not in worst]
if missing:
    sys.exit("crossings_table.py: no figure for " + ", ".join(missing))


def verdict(row, span):
    spec = specs[row]
    low, high = span
    mark = "*" if spec.get("stretch") else "**"
    if "max" in spec and high > spec["max"]:
        return f"{mark}{high:.4g}{mark}"
    if "min" in spec and low < spec["min"]:
        return f"{mark}{low:.4g}{mark}"
    if "min" in spec and "max" in spec and low != high:
        return f"{low:.4g} to {high:.4g}"
    return f"{low:.4g}" if "min" in spec else f"{high:.4g}"


# Write the record
names = list(specs)
def limits(spec):
    return ", ".join(f"{bound} {spec[bound]:g}" for bound in ("min", "max") if bound in spec)


header = ["Crossing"] + [f"{row} ({limits(specs[row])})" for row in names]
table = [".. list-table::", "   :header-rows: 1", ""]
table.append("   * - " + header[0])
table += [f"     - {cell}" for cell in header[1:]]
failed = []
short = []
for corner in corners:
    table.append(f"   * - {corner}")
    for row in names:
        if (row, corner) in worst:
            cell = verdict(row, worst[(row, corner)])
            if cell.startswith("**"):
                failed.append((row, corner))
            elif cell.startswith("*"):
                short.append((row, corner))
        else:
            cell = ""
        table.append(f"     - {cell}")


def grouped(misses):
    """One phrase a row: the crossings where it misses, or every crossing."""
    by_row = {}
    for row, corner in misses:
        by_row.setdefault(row, []).append(corner)
    phrases = []
    for row, where in by_row.items():
        applies = specs[row].get("corners", corners)
        phrases.append(f"{row} at every crossing" if len(where) == len(applies) else f"{row} at {', '.join(where)}")
    return "; ".join(phrases) if phrases else "none"


found = re.search(r"^# revision: (.+)$", CONFIG.read_text(), re.M)
if not found:
    sys.exit(f"crossings_table.py: {CONFIG} names no revision")
revision = found[1]
RECORD.write_text("\n".join([
    "Crossings", "=========", "",
    "Each crossing is a process corner at a supply end and a temperature end, named process, supply and",
    "temperature (lowv is 1.62 V, highv 1.98 V, cold -40 C, hot 85 C), tt with the passives at their high",
    "end at -40 C and their low end at 85 C at 1.8 V, and ss and fs at 1.62 V and 85 C with the passives high,",
    "where fast settling is slowest. Each cell is the worst figure over the row's modes and output levels. The",
    "rows ending in _target are the design's own targets, which leave room for mismatch and extraction, and",
    "gate nothing. The benches simulate the extracted fh_core and the schematics of the other blocks, from",
    f"``make crossings`` at revision {revision}. A figure in bold misses its row, and one in italics misses",
    "its target.", "", *table, "",
    "Missed: " + grouped(failed) + ".", "",
    "Targets missed: " + grouped(short) + ".", ""]))
print(f"crossings_table.py: {len(failed)} missed and {len(short)} targets missed, recorded in {RECORD.relative_to(ROOT)}")

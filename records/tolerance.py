#!/usr/bin/env python3
"""Tolerance record"""

import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "fujara_hold.toml"
TIGHT = ROOT / "build" / "tolerance" / "fujara_hold_tight.toml"
RECORD = ROOT / "doc" / "tolerance.rst"
REUSE = "--reuse" in sys.argv[1:]


def reltol(text):
    found = re.search(r"reltol=([0-9.eE+-]+)", text)
    if not found:
        sys.exit("tolerance.py: the configuration sets no reltol in [spice] options")
    return found[1]


def rows(config_text):
    own = tomllib.loads(config_text)
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    return {row["name"]: row for row in limits["spec"] + own.get("spec", [])}, own["bench"]


def simulate(config, bench):
    if not REUSE:
        print(f"tolerance.py: {bench} at tt, fast mode, {config.relative_to(ROOT)}", flush=True)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--at", "slow=0"]
        subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    table = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "values.csv"
    if not table.exists():
        sys.exit(f"tolerance.py: {bench} left no values.csv under {config.stem}")
    with table.open() as handle:
        found = {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}
    if not found:
        sys.exit(f"tolerance.py: {bench} gave no figure under {config.stem}")
    return found


# Note the revision that the runs simulate
NOTE = ROOT / "build" / "tolerance" / "revision.txt"
if REUSE:
    if not NOTE.exists():
        sys.exit("tolerance.py: no earlier run to reuse, run make tolerance")
    revision, status = NOTE.read_text().strip().split(" ", 1)
else:
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "circuits", "benches", "signoff", "layout"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    status = "with uncommitted changes" if dirty else "clean"
    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(f"{revision} {status}\n")

# Write the tight copy of the configuration
text = CONFIG.read_text()
chosen = reltol(text)
tight = f"{float(chosen) / 10:g}"
TIGHT.parent.mkdir(parents=True, exist_ok=True)
TIGHT.write_text(text.replace(f"reltol={chosen}", f"reltol={tight}"))
specs, benches = rows(text)

# Run every bench at both tolerances
lines = []
worst = 0.0
for bench in (entry["name"] for entry in benches):
    normal, strict = simulate(CONFIG, bench), simulate(TIGHT, bench)
    for key in sorted(normal):
        row, where = key

        # Skip rows of the other mode, which signoff also prints for this run
        modes = specs[row].get("at", {}).get("slow", 0)
        if 0 not in (modes if isinstance(modes, list) else [modes]):
            continue
        if key not in strict:
            sys.exit(f"tolerance.py: {row} at {where} is missing from the tight run")
        spec = specs[row]
        limit = spec.get("max", spec.get("min"))
        moved = abs(normal[key] - strict[key]) / abs(limit) * 100
        worst = max(worst, moved)
        lines.append((row, where.replace("tt ", ""), f"{normal[key]:.4g}", f"{strict[key]:.4g}", f"{limit:g} {spec.get('unit', '')}".strip(), f"{moved:.2f}"))
        print(f"tolerance.py: {row} {where}: {normal[key]:.4g} and {strict[key]:.4g}, {moved:.2f} % of the limit", flush=True)

# Write the record
header = ("Row", "Where", f"reltol {chosen}", f"reltol {tight}", "Limit", "Moved, % of limit")
table = [".. list-table::", "   :header-rows: 1", ""]
for entry in (header, *lines):
    table.append("   * - " + entry[0])
    table += [f"     - {cell}" for cell in entry[1:]]
RECORD.write_text("\n".join([
    "Simulator tolerance", "===================", "",
    f"Every bench ran at tt in fast mode at the configuration's reltol of {chosen} and at {tight}, with the extracted",
    "fh_core and the schematics of the other blocks,",
    f"by ``make tolerance`` at revision {revision} ({status}). The largest move is {worst:.2f} % of a row's limit,",
    "against the 1 % that a converged figure may move.", "", *table, ""]))
print(f"tolerance.py: largest move {worst:.2f} % of a limit, recorded in {RECORD.relative_to(ROOT)}")
sys.exit(1 if worst > 1 else 0)

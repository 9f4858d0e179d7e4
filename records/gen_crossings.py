#!/usr/bin/env python3
"""Crossings configuration"""

import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "crossings" / "crossings_all.toml"
SHORT_BENCHES = ("gain", "loop_hold", "loop_sample", "clock")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    lines = [f"[[{name}]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


# Read the sign-off configuration and its limits
own = tomllib.loads((ROOT / "signoff" / "fujara_hold.toml").read_text())
limits = tomllib.loads((ROOT / own["include"]).read_text())

# List the crossings: every process at both supply and both temperature ends, then the passives
corners = []
for process in ("tt", "ss", "ff", "sf", "fs"):
    for vdd, supply in ((1.62, "lowv"), (1.98, "highv")):
        for temp, heat in ((-40, "cold"), (85, "hot")):
            corners.append({"name": f"{process}_{supply}_{heat}", "process": process, "vdd": vdd, "temp": temp})
corners.append({"name": "tt_passives_high_cold", "process": "tt", "vdd": 1.8, "temp": -40, "res": "high", "cap": "high"})
corners.append({"name": "tt_passives_low_hot", "process": "tt", "vdd": 1.8, "temp": 85, "res": "low", "cap": "low"})

# Keep the short benches and every row that they judge
revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "circuits", "benches", "signoff", "layout"],
                         cwd=ROOT, capture_output=True, text=True).stdout.strip()
text = ["# Every crossing of the specification's ranges, for the short benches",
        "# Typed out by records/gen_crossings.py; run make crossings, never CI",
        f"# revision: {revision}{' with uncommitted changes' if changed else ''}", "",
        'kind = "models"', 'kit = "sky130"', "",
        "[models]", f"no_liberty = {toml_value(limits['models']['no_liberty'])}", "",
        "[spice]"]
text += [f"{key} = {toml_value(value)}" for key, value in own["spice"].items()]
text.append("")
text += [table("corner", corner) for corner in corners]
text += [table("cell", cell) for cell in own["cell"]]
text += [table("bench", bench) for bench in own["bench"] if bench["name"] in SHORT_BENCHES]
for row in limits["spec"] + own["spec"]:
    if row["figure"].split(".")[0] not in SHORT_BENCHES or row.get("corners"):
        continue
    row = {key: value for key, value in row.items() if key not in ("out_of_reach",)}
    text.append(table("spec", row))

# Hold the output stage to its gain budget where the supply is low and the die hot
text.append(table("spec", {
    "name": "gain_headroom",
    "about": "Open-loop gain with the output at 1.3 V, low supply, hot",
    "figure": "gain.gain_db", "min": 72, "unit": "dB",
    "at": {"slow": [0, 1], "vout": 1.3}, "cell": "fh_core",
    "corners": ["ss_lowv_hot", "ff_lowv_hot", "fs_lowv_hot"],
    "reason": "the budget line of the output stage, at the low supply and 85 C"}))

TARGET.parent.mkdir(parents=True, exist_ok=True)
TARGET.write_text("\n".join(text))
print(f"gen_crossings.py: wrote {TARGET.relative_to(ROOT)} with {len(corners)} crossings")

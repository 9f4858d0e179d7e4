#!/usr/bin/env python3
"""Crossings configuration"""

import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "build" / "crossings" / "crossings_all.toml"
SHORT_BENCHES = ("gain", "loop_hold", "loop_sample", "clock")
LONG_BENCHES = ("settle", "sfdr")
BENCHES = SHORT_BENCHES + LONG_BENCHES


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

# Add the lowest floor under the boost capacitors against the slowest gate at turn-on
corners.append({"name": "ss_lowv_cold_passives_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"})

# Add the slow end of fast settling: the constant bias current gives the least gm at the low supply and hot
for process in ("ss", "fs"):
    corners.append({"name": f"{process}_lowv_hot_passives_high", "process": process, "vdd": 1.62, "temp": 85,
                    "res": "high", "cap": "high"})

# Keep the benches and every row that they judge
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
text += [table("bench", bench) for bench in own["bench"] if bench["name"] in BENCHES]
for row in limits["spec"] + own["spec"]:
    if row["figure"].split(".")[0] not in BENCHES or row.get("corners"):
        continue
    row = {key: value for key, value in row.items() if key not in ("out_of_reach",)}
    text.append(table("spec", row))

# Hold the output stage to its gain budget where the supply is low and the die hot
text.append(table("spec", {
    "name": "gain_headroom",
    "about": "Open-loop gain with the output at 1.3 V, low supply, hot",
    "figure": "gain.gain_db", "min": 72, "unit": "dB",
    "at": {"slow": [0, 1], "vout": 1.3}, "cell": "fh_core",
    "corners": ["ss_lowv_hot", "ff_lowv_hot", "fs_lowv_hot", "ss_lowv_hot_passives_high", "fs_lowv_hot_passives_high"],
    "reason": "the budget line of the output stage, at the low supply and 85 C"}))

# Hold settling and the loop margins to the design's targets, which leave room for mismatch and extraction
targets = (
    ("settle_fast_target", "Fast mode: settling, the design's target", "settle.settle_ns", "max", 36, "ns", {"slow": 0}),
    ("settle_slow_target", "Slow mode: settling, the design's target", "settle.settle_ns", "max", 144, "ns", {"slow": 1}),
    ("pm_hold_target", "Hold-phase loop margin, the design's target", "loop_hold.pm_deg", "min", 63, "deg",
     {"slow": [0, 1]}),
    ("pm_sample_target", "Sample-phase loop margin, the design's target", "loop_sample.pm_deg", "min", 63, "deg",
     {"slow": [0, 1]}),
)
for name, about, figure, bound, limit, unit, at in targets:
    text.append(table("spec", {"name": name, "about": about, "figure": figure, bound: limit, "unit": unit,
                               "at": at, "cell": "fh_core", "stretch": True}))

TARGET.parent.mkdir(parents=True, exist_ok=True)
TARGET.write_text("\n".join(text))
print(f"gen_crossings.py: wrote {TARGET.relative_to(ROOT)} with {len(corners)} crossings")

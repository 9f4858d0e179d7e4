#!/usr/bin/env python3
"""Merge parallel fingers"""

import pathlib
import re
import sys

SOURCE = pathlib.Path("build/extracted/fh_core.spice")
TARGET = pathlib.Path("build/extracted/fh_core_merged.spice")
MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")


def parameters(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", text)}


if not SOURCE.exists():
    sys.exit(f"merge_fingers.py: {SOURCE} is missing, run signoff extract first")

# Group fingers that share every net, model, width and length
groups = {}
order = []
others = []
dropped = 0
for line in SOURCE.read_text().splitlines():
    found = MOS.match(line)
    if not found:
        others.append(line)
        continue
    _, drain, gate, source, body, model, rest = found.groups()
    values = parameters(rest)
    if drain == gate == source == body:
        dropped += 1
        continue

    # Put the drain and source in a fixed order, and their junctions with them
    if drain > source:
        drain, source = source, drain
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    key = (drain, gate, source, body, model, values["w"], values["l"])
    if key not in groups:
        groups[key] = []
        order.append(key)
    groups[key].append(values)

# Write one device with nf fingers for each group
devices = []
for number, key in enumerate(order):
    drain, gate, source, body, model, width, length = key
    fingers = groups[key]
    total = {name: sum(finger[name] for finger in fingers) for name in ("ad", "as", "pd", "ps")}
    devices.append(f"XM{number} {drain} {gate} {source} {body} {model} L={length:g} W={width * len(fingers):g} "
                   f"nf={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")

header, body = others[:2], others[2:]
if not header[1].startswith(".subckt fh_core"):
    sys.exit(f"merge_fingers.py: {SOURCE} does not begin with the fh_core subcircuit")
header[0] = "* fh_core, extracted by Magic; parallel fingers merged by layout/merge_fingers.py"
TARGET.write_text("\n".join(header + devices + body) + "\n")
count = sum(len(fingers) for fingers in groups.values())
print(f"merge_fingers.py: {count} fingers into {len(devices)} devices, {dropped} shorted dummies dropped, wrote {TARGET}")

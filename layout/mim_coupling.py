#!/usr/bin/env python3
"""Plate coupling of the Miller capacitor as Magic extracts it"""

import pathlib
import re
import sys

UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12}
MIM = re.compile(r"^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)", re.M)


class Unreadable(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}") from None


def coupling(text, first, second):
    """Sum of the capacitors between a net named like first and one named like second, in fF."""
    total = None
    for line in text.splitlines():
        fields = line.split("*", 1)[0].split() if not line.startswith("*") else []
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise Unreadable(f"cannot read the capacitor '{line}'")
        ends = fields[1:3]
        if not ((first in ends[0] and second in ends[1]) or (second in ends[0] and first in ends[1])):
            continue
        found = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([afp]?)", fields[3])
        if not found:
            raise Unreadable(f"cannot read the value in '{line}'")
        total = (total or 0.0) + float(found[1]) * UNITS[found[2]] * 1e15
    return total


def plate_coupling(folder):
    """Coupling beside the MIM device, and between bare plates of its size, in fF."""
    folder = pathlib.Path(folder)
    device_text = read(folder / "mim_alone.spice")
    device = MIM.search(device_text)
    if not device:
        raise Unreadable(f"{folder / 'mim_alone.spice'} holds no MIM device")
    top, bottom = device[1], device[2]
    beside = coupling(device_text, top, bottom)
    plates = coupling(read(folder / "plates_alone.spice"), "top", "bottom")
    if beside is None or plates is None:
        raise Unreadable("no capacitance between the plates was extracted")
    return device[4], device[3], beside, plates


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/mim"
    try:
        width, length, beside, plates = plate_coupling(folder)
    except Unreadable as error:
        sys.exit(f"mim_coupling.py: {error}")
    print(f"mim_coupling.py: MIM {width} x {length}, extracted beside the device: {beside:.2f} fF")
    print(f"mim_coupling.py: bare metal3 and metal4 plates of the same size: {plates:.2f} fF")

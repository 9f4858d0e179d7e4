#!/usr/bin/env python3
"""Sample-phase loop margin with and without Magic's coupling between the Miller capacitor's plates"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import mim_coupling  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "fh_core_merged.spice"
TRIMMED = ROOT / "build" / "mim" / "fh_core_trimmed.spice"
COUPLING = re.compile(r"^(Cw\d+) (\S+) (\S+) ([0-9.eE+-]+)$")


def trim(text, coupling_ff):
    """Take the plate coupling off the wiring capacitor between the Miller capacitor's plates."""
    device = re.search(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 ", text, re.M)
    if not device:
        raise ValueError("the extracted core holds no MIM device")
    plates = {device[1], device[2]}
    lines, done = [], False
    for line in text.splitlines():
        found = COUPLING.match(line)
        if found and {found[2], found[3]} == plates:
            value = float(found[4]) - coupling_ff * 1e-15
            if value < 0:
                raise ValueError(f"{found[1]} holds less than the {coupling_ff:.2f} fF to take off")
            line = f"{found[1]} {found[2]} {found[3]} {value:.6g}"
            done = True
        lines.append(line)
    if not done:
        raise ValueError("no wiring capacitor joins the Miller capacitor's plates")
    return "\n".join(lines) + "\n"


def worst_margin(config, corner):
    """Worst sample-phase margin of one loop_sample run, from its values.csv."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "loop_sample", "--corner", corner, "-j", "2"]
    print(f"plate_coupling.py: {' '.join(command)}", flush=True)
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / "build" / "signoff" / f"{config.stem}.sim.loop_sample" / "spec" / "values.csv"
    if not table.exists():
        sys.exit(f"plate_coupling.py: loop_sample left no values.csv for {config.name}")
    with table.open() as handle:
        values = [float(line["value"]) for line in csv.DictReader(handle) if line["row"] == "pm_sample"]
    if not values:
        sys.exit(f"plate_coupling.py: no pm_sample figure for {config.name}")
    return min(values)


parser = argparse.ArgumentParser()
parser.add_argument("corner")
parser.add_argument("--config", default="signoff/fujara_hold.toml",
                    help="configuration that names the corner, such as the crossings' one from make crossings")
arguments = parser.parse_args()
CONFIG = ROOT / arguments.config
SCRATCH = ROOT / "build" / "mim" / f"{CONFIG.stem}_trimmed.toml"
if not CONFIG.is_file():
    sys.exit(f"plate_coupling.py: no configuration {arguments.config}")

# Read the coupling of the capacitor alone
try:
    width, length, beside, _ = mim_coupling.plate_coupling(ROOT / "build" / "mim")
    text = trim(EXTRACTED.read_text(), beside)
except (mim_coupling.Unreadable, OSError, ValueError) as error:
    sys.exit(f"plate_coupling.py: {error}")
TRIMMED.write_text(text)

# Point a scratch configuration at the trimmed netlist
config = CONFIG.read_text()
config, count = re.subn(r'^extracted = "build/extracted/fh_core_merged.spice"$',
                        f'extracted = "{TRIMMED.relative_to(ROOT)}"', config, flags=re.M)
if count != 1:
    sys.exit("plate_coupling.py: the configuration names the merged netlist other than once")
SCRATCH.write_text(config)

# Run the sample-phase loop on both netlists
with_coupling = worst_margin(CONFIG, arguments.corner)
without_coupling = worst_margin(SCRATCH, arguments.corner)
print(f"plate_coupling.py: {beside:.2f} fF between the plates of the {width} x {length} Miller capacitor")
print(f"plate_coupling.py: pm_sample at {arguments.corner}, worst of both modes: "
      f"{with_coupling:.2f} deg as extracted, {without_coupling:.2f} deg without the plate coupling")

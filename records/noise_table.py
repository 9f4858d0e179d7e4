#!/usr/bin/env python3
"""Sampled noise table"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGS = ROOT / "build" / "noise"
TABLE = LOGS / "table.md"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
MODES = ((0, "fast, 10 MS/s"), (1, "slow, 2.5 MS/s"))
COLUMNS = (
    ("noise_sample_uv", "Sample (uV)"),
    ("noise_hold_uv", "Hold (uV)"),
    ("noise_uv", "Total (uV)"),
    ("noise_amp_weighted_uv", "Amplifier, weighted (uV)"),
    ("noise_unweighted_uv", "Unweighted (uV)"),
    ("noise_adc_switch_uv", "ADC switch, in hold (uV)"),
    ("beta", "beta"),
    ("interval_ns", "dt (ns)"),
)
KT_OVER_C_UV = 64.3


def read_figures(log, corner, slow):
    """Figures that signoff printed for one run, or None if the run gave none."""
    if not log.exists():
        return None
    pattern = re.compile(rf"^noise {corner} slow={slow}(\.0)?: (.*)$", re.M)
    found = pattern.search(log.read_text())
    if not found:
        return None
    # Read the table's figures; others, such as edge=none, may be words
    wanted = {name for name, _ in COLUMNS}
    figures = {}
    for pair in found[2].split(", "):
        name, equals, value = pair.partition("=")
        if not equals:
            return None
        if name not in wanted:
            continue
        try:
            figures[name] = float(value.split("..")[-1])
        except ValueError:
            return None
    if any(name not in figures for name, _ in COLUMNS):
        return None
    return figures


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "a working copy outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "circuits", "benches", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"revision {head.stdout.strip()}" + (" with uncommitted changes" if changed else "")


def main():
    # Read every run
    rows = []
    failed = []
    for corner in CORNERS:
        for slow, mode in MODES:
            log = LOGS / f"{corner}_slow{slow}.log"
            figures = read_figures(log, corner, slow)
            command = f"signoff sim signoff/fujara_hold.toml noise --corner {corner} --at slow={slow}"
            if figures is None:
                failed.append(f"{corner} slow={slow}")
                cells = ["**failed**"] + [""] * (len(COLUMNS) - 1)
                print(f"noise_table.py: {corner} slow={slow}: no figures, see {log.relative_to(ROOT)}")
            else:
                cells = [f"{figures[name]:.4g}" for name, _ in COLUMNS]
                print(f"noise_table.py: {corner} slow={slow}: {figures['noise_uv']:.4g} uV total")
            rows.append(f"| {corner} | {mode} | " + " | ".join(cells) + f" | `{command}` |")

    # Write the table
    header = "| Corner | Mode | " + " | ".join(title for _, title in COLUMNS) + " | Command |"
    rule = "|" + "---|" * (len(COLUMNS) + 3)
    TABLE.write_text("\n".join([
        "# Sampled output noise", "",
        f"Each row is one run of the noise bench on the extracted `fh_core`, made by `make noise` from {revision()},",
        "with `vin` at 0.9 V. The parts add in power. The amplifier's part is weighted by 2 sin^2(pi f dt) in each phase,",
        "and the other sources are not weighted. The ADC switch's share is included in the hold figure.",
        f"For comparison, kT/C of 1 pF is {KT_OVER_C_UV:.0f} uV rms at 300 K.", "",
        header, rule, *rows, "",
        "Failed runs: " + (", ".join(failed) if failed else "none") + ".", ""]))
    print(f"noise_table.py: {len(failed)} failed, table in {TABLE.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

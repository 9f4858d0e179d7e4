#!/usr/bin/env python3
"""Plot the hold-phase loop gain from a signoff sim run."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from rerun import rerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/fujara_hold.sim.loop_hold/spec/loop_hold/tt_slow_0.0"
ANCHOR = re.compile(r"(?m)^\s*let angle = 180/pi\*cph\(gain\)\n")


def loop_gain(run):
    """Rerun the deck of a loop run with the loop gain written out at each output level."""
    deck = (run / "run.sp").read_text()
    deck, count = ANCHOR.subn(lambda found: found[0] + "wrdata loop_$level magnitude angle\n", deck)
    if count != 1:
        raise SystemExit(f"plot_loop.py: cannot find the loop gain in {run / 'run.sp'}")
    levels = ("0.5", "0.8", "1.3")
    tables = rerun(run, deck, [f"loop_{level}" for level in levels], "plot_loop.py")
    curves = {level: (data[:, 0], data[:, 1], data[:, 3]) for level, data in zip(levels, tables)}
    return curves


def main():
    parser = argparse.ArgumentParser(description="Plot the loop gain of a loop_hold run.")
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="run folder of signoff sim loop_hold")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots/loop_hold_tt_fast.png")
    parser.add_argument("--view", default="extracted core", help="what the run simulated, for the title")
    arguments = parser.parse_args()
    if not (arguments.run / "run.sp").exists():
        print(f"plot_loop.py: no loop_hold run in {arguments.run}", file=sys.stderr)
        return 1

    curves = loop_gain(arguments.run)

    # Draw magnitude and phase at each output level
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.4), dpi=100, sharex=True)
    for level, (frequency, magnitude, angle) in curves.items():
        upper.semilogx(frequency, 20 * numpy.log10(magnitude), label=f"vout {level} V", linewidth=1)
        lower.semilogx(frequency, angle, linewidth=1)
    upper.axhline(0, color="grey", linewidth=0.6)
    lower.axhline(-120, color="grey", linewidth=0.6, linestyle="--")
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"Hold-phase loop gain, tt, fast mode, {arguments.view}")
    upper.legend(loc="upper right", fontsize=8)
    for axis in (upper, lower):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_loop.py: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

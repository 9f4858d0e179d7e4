#!/usr/bin/env python3
"""Plot the step up at fs_hot with fh_core as its schematic and as its extraction, side by side."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from plot_settle import waveforms  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
STEP_UP = 3


def step_error(time, vout, clk):
    """Time from the timed step up's clk edge, and vout less its final value, read 1 ns before the clock falls."""
    half = clk.max() / 2
    rises = time[1:][(clk[:-1] < half) & (clk[1:] >= half)]
    falls = time[1:][(clk[:-1] >= half) & (clk[1:] < half)]
    edge = rises[STEP_UP]
    end = falls[falls > edge][0]
    final = numpy.interp(end - 3e-9, time, vout)
    keep = (time >= edge) & (time <= edge + 60e-9)
    return (time[keep] - edge) * 1e9, (vout[keep] - final) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=pathlib.Path, help="settle run folder with fh_core as its schematic")
    parser.add_argument("extracted", type=pathlib.Path, help="settle run folder with fh_core extracted")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots/settle_fs_hot_drawn.png")
    arguments = parser.parse_args()
    arguments.schematic, arguments.extracted = arguments.schematic.resolve(), arguments.extracted.resolve()
    for run in (arguments.schematic, arguments.extracted):
        if not (run / "run.sp").exists():
            print(f"plot_drawn.py: no settle run in {run}", file=sys.stderr)
            return 1

    # Draw the distance from the final value on both netlists, with the 0.8 mV band
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    for run, label in ((arguments.schematic, "schematic"), (arguments.extracted, "extracted")):
        time, vout, _, clk = waveforms(run)
        since, error = step_error(time, vout, clk)
        axis.plot(since, numpy.abs(error), label=f"fh_core {label}", linewidth=1)
    axis.axhline(0.8, color="grey", linewidth=0.8, linestyle="--", label="0.8 mV band")
    axis.set_yscale("log")
    axis.set_ylim(0.01, 1000)
    axis.set_xlabel("time from clk rising (ns)")
    axis.set_ylabel("|vout - final| (mV)")
    axis.set_title("Settle bench, step up, fs_hot, fast mode")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_drawn.py: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

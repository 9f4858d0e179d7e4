#!/usr/bin/env python3
"""Plot the settle bench's output and ADC sample from a signoff sim run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from rerun import rerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/fujara_hold.sim.settle/spec/settle/tt_slow_0.0"


def waveforms(run):
    """Rerun the deck of a settle run with its waveforms written out, and return time, vout, adc and clk."""
    deck = (run / "run.sp").read_text()
    deck = deck.replace("\n.control\nrun\n", "\n.control\nrun\nwrdata waves.txt v(vout) v(adc) v(clk)\n", 1)
    if "wrdata" not in deck:
        raise SystemExit(f"plot_settle.py: cannot find the control block of {run / 'run.sp'}")
    data, = rerun(run, deck, ["waves.txt"], "plot_settle.py")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main():
    parser = argparse.ArgumentParser(description="Plot vout and the ADC sample of a settle run.")
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="run folder of signoff sim settle")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots/settle_tt_fast.png")
    parser.add_argument("--view", default="extracted core", help="what the run simulated, for the title")
    arguments = parser.parse_args()
    if not (arguments.run / "run.sp").exists():
        print(f"plot_settle.py: no settle run in {arguments.run}; run make sim first", file=sys.stderr)
        return 1

    time, vout, adc, clk = waveforms(arguments.run)

    # Draw the output, the ADC sample and the clock, in microseconds
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time * 1e6, vout, label="vout", linewidth=1)
    axis.plot(time * 1e6, adc, label="ADC sample", linewidth=1)
    axis.plot(time * 1e6, 0.2 + 0.1 * clk / clk.max(), label="clk (scaled)", linewidth=0.6, color="grey")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Settle bench, tt, fast mode, {arguments.view}")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_settle.py: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Timing diagram of the clock phases"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUN = ROOT / "build/signoff/fujara_hold.sim.timing/spec/timing/tt_slow_0.0"
TRACES = [("clk", "v(clk)"), ("p1e", "v(xdut.xhold.p1e)"), ("p1", "v(xdut.xhold.p1)"), ("p2", "v(xdut.xhold.p2)"),
          ("ADC closed", "v(adcn)")]
HALF = 50e-9


def main():
    parser = argparse.ArgumentParser(description="Draw clk, the phases and the ADC window over one period.")
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="run folder of signoff sim timing")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots/timing.png")
    arguments = parser.parse_args()
    waves = arguments.run / "timing.txt"
    if not waves.exists():
        print(f"plot_timing.py: no {waves}; run signoff sim signoff/fujara_hold.toml timing --corner tt "
              "--at slow=0 first", file=sys.stderr)
        return 1

    # Read the waveforms
    print(f"plot_timing.py: reading {waves}")
    with waves.open() as handle:
        names = handle.readline().split()
    data = numpy.loadtxt(waves, skiprows=1)
    missing = [vector for _, vector in TRACES if vector not in names]
    if missing or data.ndim != 2 or len(data) < 100:
        print(f"plot_timing.py: {waves} lacks {', '.join(missing) or 'data'}", file=sys.stderr)
        return 1
    time = data[:, 0]
    vdd = data[:, names.index("v(clk)")].max()

    # Keep the third period, from clk falling to the end of its hold, with the edges enlarged
    origin = 4 * HALF
    panels = [("one period", -3e-9, 2 * HALF + 4e-9), ("clk rising", HALF - 1e-9, HALF + 5e-9),
              ("clk falling", 2 * HALF - 3e-9, 2 * HALF + 4e-9)]
    if time[-1] < origin + panels[0][2]:
        print(f"plot_timing.py: {waves} ends at {time[-1] * 1e9:.1f} ns, before the period drawn", file=sys.stderr)
        return 1

    # Draw each trace on its own row, scaled to the supply
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), dpi=100, sharey=True, gridspec_kw={"width_ratios": [2.2, 1, 1]})
    for axis, (title, begin, end) in zip(axes, panels):
        window = (time >= origin + begin) & (time <= origin + end)
        for row, (label, vector) in enumerate(TRACES):
            level = 1.4 * (len(TRACES) - 1 - row)
            axis.plot((time[window] - origin) * 1e9, level + data[window, names.index(vector)] / vdd, linewidth=1.1)
        axis.set_xlim(begin * 1e9, end * 1e9)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("ns from clk falling", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.tick_params(axis="y", length=0)
        axis.grid(axis="x", alpha=0.3)
        for side in ("left", "right", "top"):
            axis.spines[side].set_visible(False)
    axes[0].set_yticks([1.4 * (len(TRACES) - 1 - row) + 0.5 for row in range(len(TRACES))])
    axes[0].set_yticklabels([label for label, _ in TRACES], fontsize=9)
    axes[0].text(HALF * 0.5e9, 1.4 * len(TRACES) - 0.2, "sample", ha="center", fontsize=8)
    axes[0].text(HALF * 1.5e9, 1.4 * len(TRACES) - 0.2, "hold", ha="center", fontsize=8)
    figure.suptitle("Clock phases and ADC switch, tt, fast mode, whole IP with the extracted core (timing bench)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_timing.py: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Plot the held samples' spectrum, transistors and model."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import sfdr  # noqa: E402

SAMPLES = ROOT / "build/signoff/fujara_hold.sim.sfdr/spec/sfdr/tt/samples.txt"
MODEL = ROOT / "build/model_records/tt/spectrum/spectrum.txt"
PERIOD = 100e-9


def relative_spectrum(values, cycles):
    """Power of each bin up to Nyquist in dB of the carrier, with its frequency in MHz."""
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    relative = 10 * numpy.log10(numpy.maximum(power, power[cycles] * 1e-30) / power[cycles])
    return numpy.arange(len(power)) / (len(values) * PERIOD) / 1e6, relative


def main():
    parser = argparse.ArgumentParser(description="Plot the spectrum of the sfdr bench and of the model's record.")
    parser.add_argument("--samples", type=pathlib.Path, default=SAMPLES, help="samples.txt of signoff sim sfdr")
    parser.add_argument("--model", type=pathlib.Path, default=MODEL, help="spectrum.txt of make model-records")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/plots/spectrum_tt.png")
    arguments = parser.parse_args()
    for path in (arguments.samples, arguments.model):
        if not path.exists():
            print(f"plot_spectrum.py: {path} is missing", file=sys.stderr)
            return 1

    # Read the transistors' 64 samples and the model's 4096
    try:
        frequency, transistors = relative_spectrum(sfdr.read_samples(arguments.samples, 64), 31)
    except ValueError as error:
        print(f"plot_spectrum.py: {error}", file=sys.stderr)
        return 1
    model = numpy.loadtxt(arguments.model)
    print(f"plot_spectrum.py: {arguments.samples} and {arguments.model}")

    # Draw both, the model below as a line
    figure, axis = plt.subplots(figsize=(8, 3.4), dpi=100)
    axis.plot(model[1:, 0], numpy.maximum(model[1:, 1], -160), linewidth=0.8, color="C1", label="model, 4096 samples")
    axis.stem(frequency[1:], transistors[1:], linefmt="C0-", markerfmt="C0o", basefmt=" ",
              bottom=-160, label="extracted core, 64 samples")
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB of the carrier")
    axis.set_title("Held samples, 0.8 Vpp at 4.84 MHz, tt, fast mode")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_spectrum.py: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

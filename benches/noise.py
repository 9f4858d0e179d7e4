#!/usr/bin/env python3
"""Sampled output noise from the noise bench's spectra."""

import argparse
import math
import pathlib
import sys

import numpy

# Sources that reach the held sample only through the amplifier: the drawn core and the pins that feed it
AMPLIFIER_MARKERS = (".xdut.xcore.",)
AMPLIFIER_RESISTORS = ("onoise_rref", "onoise_rref_source", "onoise_rslow")
ADC_MARKERS = ("onoise.m.xmadcn.", "onoise.m.xmadcp.")

# Component vectors that ngspice writes beside each device's total
COMPONENTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}

# Largest share of a part's power that the last decade below the upper limit may hold
TAIL_LIMIT = 0.01


def read_raw(path):
    """Read an ASCII raw file of real vectors into a dict of arrays."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    head, separator, body = text.partition("Values:")
    if not separator:
        raise ValueError(f"{path} has no Values section")
    lines = head.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path} has no readable header") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} of {count} variables")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path} holds {len(tokens)} numbers, not {points * (count + 1)}")
    table = numpy.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not a finite number")
    return dict(zip(names, table.T))


def device_totals(vectors):
    """Each device's total output noise, leaving out its component vectors."""
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        stem, separator, suffix = max(name.rpartition("."), name.rpartition("_"), key=lambda cut: len(cut[0]))
        if separator and suffix in COMPONENTS and stem in names:
            continue
        totals[name] = vectors[name]
    return totals


def power_law_integral(freq, density, start=None):
    """Integral of a density that is a power law between points, from start to the last point."""
    if start is not None:
        keep = freq > start
        edge = numpy.exp(numpy.interp(math.log(start), numpy.log(freq), numpy.log(density)))
        freq = numpy.concatenate(([start], freq[keep]))
        density = numpy.concatenate(([edge], density[keep]))
    total = 0.0
    for f1, f2, s1, s2 in zip(freq[:-1], freq[1:], density[:-1], density[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def sampled_integral(freq, density, interval, stop=None):
    """Integral of a density weighted by 2 sin^2(pi f interval), one sample's share of 4 sin^2, up to stop."""
    step = 1 / (64 * interval)
    corner = 200 / interval
    if stop is not None and stop < step:
        grid = numpy.geomspace(freq[0], stop, 2000)
    else:
        grid = numpy.concatenate((numpy.geomspace(freq[0], step, 400)[:-1], numpy.arange(step, corner, step)))
    floor = numpy.maximum(density, 1e-300)
    values = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(freq), numpy.log(floor)))
    weight = 2 * numpy.sin(math.pi * grid * interval) ** 2
    below = numpy.trapezoid(weight * values, grid)
    if stop is not None and stop < step:
        return below
    # Far above 1/interval the weight averages to 1 over each period of the smooth density.
    return below + power_law_integral(freq, density, start=corner)


def split(vectors):
    """Output noise density of the amplifier's sources, the rest, and the ADC's switch (within the rest)."""
    totals = device_totals(vectors)
    spectrum = vectors["onoise_spectrum"]
    summed = sum(totals.values())
    if numpy.max(numpy.abs(summed - spectrum) / spectrum) > 1e-3:
        raise ValueError("the device contributions do not add up to the output spectrum")
    negative = [name for name, values in totals.items() if numpy.min(values) < 0]
    if negative:
        raise ValueError("negative noise from " + ", ".join(negative))
    amplifier = [name for name in totals
                 if any(marker in name for marker in AMPLIFIER_MARKERS) or name in AMPLIFIER_RESISTORS]
    if not any(AMPLIFIER_MARKERS[0] in name for name in amplifier):
        raise ValueError("no device of fh_core among the noise contributions")
    adc = [name for name in totals if name.startswith(ADC_MARKERS)]
    amplifier_density = sum(totals[name] for name in amplifier)
    adc_density = sum(totals[name] for name in adc) if adc else numpy.zeros_like(spectrum)
    return totals, amplifier, spectrum - amplifier_density, amplifier_density, adc_density


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the run's folder")
    folder = parser.parse_args().folder

    # Read the interval between the two samples of the amplifier's noise
    try:
        interval = float((folder / "noise_interval.txt").read_text().split()[0])
    except (OSError, IndexError, ValueError):
        sys.exit("Error: no sampling interval from the deck, so its operating point check failed or it stopped")
    if not 1e-9 < interval < 1e-6:
        sys.exit(f"Error: sampling interval {interval} s is out of range")

    parts = {}
    shares = {}
    for phase in ("sample", "hold"):
        print(f"noise.py: reading the {phase} phase", flush=True)
        try:
            vectors = read_raw(folder / f"noise_{phase}.raw")
            totals, amplifier_names, other, amplifier, adc = split(vectors)
        except (ValueError, KeyError) as error:
            sys.exit(f"Error: {phase} phase: {error}")
        freq = vectors["frequency"]
        if freq[-1] < 1000 / interval:
            sys.exit(f"Error: {phase} phase: the upper limit {freq[-1]:.3g} Hz is too low for the weighting")

        # Integrate each part, the amplifier's with its weighting
        result = {
            "other": power_law_integral(freq, other),
            "amplifier": sampled_integral(freq, amplifier, interval),
            "amplifier_plain": power_law_integral(freq, amplifier),
            "adc": power_law_integral(freq, adc),
        }
        parts[phase] = result

        # Check both ends of the integral: the first and the last decade must hold little of either part
        top = freq[-1] / 10
        low = freq[0] * 10
        tail = max(power_law_integral(freq, other, start=top) / result["other"],
                   power_law_integral(freq, amplifier, start=top) / result["amplifier"])
        head = max(power_law_integral(freq[freq <= low], other[freq <= low]) / result["other"],
                   sampled_integral(freq, amplifier, interval, stop=low) / result["amplifier"])
        result["tail"] = tail
        print(f"noise.py: {phase}: {freq[0]:.3g} to {freq[-1]:.3g} Hz; the last decade holds {100 * tail:.3g} % "
              f"and the first {100 * head:.2g} % of a part's power")
        if tail > TAIL_LIMIT:
            sys.exit(f"Error: {phase} phase: the integral has not converged by {freq[-1]:.3g} Hz")

        # Rank the sources by the power each adds to the held sample
        for name, density in totals.items():
            if name in amplifier_names:
                power = sampled_integral(freq, density, interval)
            else:
                power = power_law_integral(freq, density)
            label = name.replace("onoise.m.", "").replace("onoise_", "").split(".msky130")[0]
            shares[label] = shares.get(label, 0.0) + power

    def microvolts(power):
        return 1e6 * math.sqrt(power)

    # Add the parts in power
    sample = parts["sample"]["other"] + parts["sample"]["amplifier"]
    hold = parts["hold"]["other"] + parts["hold"]["amplifier"]
    total = sample + hold
    for label in sorted(shares, key=shares.get, reverse=True)[:6]:
        print(f"noise.py: {label} adds {100 * shares[label] / total:.1f} % of the power")
    plain = parts["sample"]["amplifier_plain"] + parts["hold"]["amplifier_plain"]
    print(f"noise.py: unweighted from {freq[0]:.3g} Hz, the amplifier would read {microvolts(plain):.4g} uV")
    print(f"noise_sample_uv = {microvolts(sample):.4g}")
    print(f"noise_hold_uv = {microvolts(hold):.4g}")
    print(f"noise_uv = {microvolts(total):.4g}")
    print(f"noise_amp_weighted_uv = {microvolts(parts['sample']['amplifier'] + parts['hold']['amplifier']):.4g}")
    print(f"noise_unweighted_uv = {microvolts(parts['sample']['other'] + parts['hold']['other']):.4g}")
    print(f"noise_sample_amp_uv = {microvolts(parts['sample']['amplifier']):.4g}")
    print(f"noise_hold_amp_uv = {microvolts(parts['hold']['amplifier']):.4g}")
    print(f"noise_adc_switch_uv = {microvolts(parts['hold']['adc']):.4g}")
    print(f"noise_tail_pct = {100 * max(parts['sample']['tail'], parts['hold']['tail']):.3g}")


if __name__ == "__main__":
    main()

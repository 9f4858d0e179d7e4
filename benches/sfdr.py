#!/usr/bin/env python3
"""SFDR of coherently sampled held values."""

import argparse
import math
import sys

import numpy


def read_samples(path, count):
    try:
        with open(path) as file:
            lines = [line.strip() for line in file if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read the sample file {path}: {error.strerror}") from None

    values = []
    for number, line in enumerate(lines, 1):
        try:
            value = float(line.split()[-1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{line}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {number}: '{line}' is not a finite number")
        values.append(value)

    if len(values) != count:
        raise ValueError(f"{path} holds {len(values)} samples, not {count}")
    return numpy.array(values)


def sfdr_db(samples, cycles):
    count = len(samples)
    if not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is not below Nyquist")
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent with distinct codes")

    # Drop DC, then compare the signal bin with every other bin up to Nyquist
    power = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    spurs = numpy.delete(power[1:], cycles - 1)
    if signal <= 0:
        raise ValueError("the signal bin is empty")
    return 10 * math.log10(signal / max(spurs.max(), signal * 1e-30))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print sfdr_db of held samples, one number a line.")
    parser.add_argument("samples", help="file of held samples")
    parser.add_argument("--count", type=int, default=64, help="samples expected (default 64)")
    parser.add_argument("--cycles", type=int, default=31, help="input cycles in the record (default 31)")
    arguments = parser.parse_args(argv)

    try:
        value = sfdr_db(read_samples(arguments.samples, arguments.count), arguments.cycles)
    except ValueError as error:
        print(f"sfdr.py: error: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

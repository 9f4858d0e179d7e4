"""Test of the double-injection loop gain against a loop with a known answer."""

import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "loopgain_known.sp"


def expected():
    """Return ratio of the known loop: two poles, a 1 kOhm output into 20 kOhm, and beta = 0.5."""
    frequency = numpy.logspace(3, 9, 600001)
    gain = 1000 * 0.5 * 20 / 21 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 50e6))
    crossing = numpy.argmin(abs(abs(gain) - 1))
    return abs(gain[0]), frequency[crossing], 180 + numpy.degrees(numpy.angle(gain[crossing]))


def figures():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=DECK.parent, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert done.returncode == 0 and {"dc_gain", "ugf_hz", "pm_deg"} <= found.keys(), done.stdout + done.stderr
    return float(found["dc_gain"]), float(found["ugf_hz"]), float(found["pm_deg"])


def test_known_loop_reads_its_gain_crossing_and_margin():
    print("running ngspice on", DECK.name)
    dc_gain, ugf, margin = figures()
    want_gain, want_ugf, want_margin = expected()
    assert dc_gain == pytest.approx(want_gain, rel=0.01)
    assert ugf == pytest.approx(want_ugf, rel=0.01)
    assert margin == pytest.approx(want_margin, abs=0.5)

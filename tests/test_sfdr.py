"""Tests of the SFDR measurement."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sfdr  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "sfdr.py"


def record(spurs, count=64, cycles=31, amplitude=0.4):
    """A coherent sine of 0.8 Vpp around 0.9 V with spurs given as {bin: dBc}."""
    index = numpy.arange(count)
    signal = 0.9 + amplitude * numpy.sin(2 * math.pi * cycles * index / count + 0.3)
    for bin_, dbc in spurs.items():
        signal += amplitude * 10 ** (dbc / 20) * numpy.cos(2 * math.pi * bin_ * index / count + 1.1)
    return signal


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_spur_at_65_dbc_reads_65_db():
    assert sfdr.sfdr_db(record({29: -65}), 31) == pytest.approx(65, abs=0.2)


def test_spur_twice_as_large_reads_6_db_less():
    value = sfdr.sfdr_db(record({29: -65 + 20 * math.log10(2)}), 31)
    assert value == pytest.approx(65 - 6.02, abs=0.2)
    assert abs(value - 65) > 5


def test_larger_of_two_spurs_wins_in_both_orders():
    assert sfdr.sfdr_db(record({5: -70, 29: -62}), 31) == pytest.approx(62, abs=0.2)
    assert sfdr.sfdr_db(record({5: -62, 29: -70}), 31) == pytest.approx(62, abs=0.2)


def test_script_prints_the_figure(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(f"{value:.9f}" for value in record({3: -66})) + "\n")
    done = run_script(path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "sfdr_db"
    assert float(value) == pytest.approx(66, abs=0.2)


@pytest.mark.parametrize("case, words", [
    ("missing.txt", "cannot read"),
    ("sfdr_short.txt", "holds 3 samples, not 64"),
    ("sfdr_garbled.txt", "is not a number"),
    ("sfdr_nan.txt", "not a finite number"),
])
def test_bad_sample_file_fails_with_a_message(case, words):
    done = run_script(CASES / case)
    assert done.returncode != 0
    assert words in done.stderr
    assert "sfdr_db" not in done.stdout

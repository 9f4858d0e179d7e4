"""Tests of the sampled noise integration."""

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

SCRIPT = ROOT / "benches" / "noise.py"
FREQ = numpy.geomspace(100, 1e15, 261)
KT = 1.380649e-23 * 300.15


def one_pole(level, pole):
    return level / (1 + (FREQ / pole) ** 2)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_resistor_on_1_pf_integrates_to_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    density = one_pole(4 * KT * resistance, 1 / (2 * math.pi * resistance * capacitance))
    assert noise.power_law_integral(FREQ, density) == pytest.approx(KT / capacitance, rel=2e-3)


@pytest.mark.parametrize("pole", [1e6, 3e7, 1e8])
def test_weighted_one_pole_matches_closed_form(pole):
    interval = 47.8e-9
    exact = 1e-16 * pole * math.pi / 2 * (1 - math.exp(-2 * math.pi * pole * interval))
    assert noise.sampled_integral(FREQ, one_pole(1e-16, pole), interval) == pytest.approx(exact, rel=2e-3)


def test_flicker_below_the_sample_rate_cancels():
    interval = 47.8e-9
    flicker = 1e-12 * 100 / FREQ * (FREQ < 1e4)
    assert noise.sampled_integral(FREQ, numpy.maximum(flicker, 1e-40), interval) < 1e-6 * noise.power_law_integral(FREQ, flicker)


def test_components_are_not_counted_twice():
    vectors = {
        "frequency": FREQ,
        "onoise_spectrum": 3 * numpy.ones_like(FREQ),
        "onoise_rref": numpy.ones_like(FREQ),
        "onoise_rref_thermal": numpy.ones_like(FREQ),
        "onoise_rref_source": numpy.ones_like(FREQ),
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": numpy.ones_like(FREQ),
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id": numpy.ones_like(FREQ),
    }
    assert sorted(noise.device_totals(vectors)) == [
        "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8", "onoise_rref", "onoise_rref_source"]


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_negative_device_noise_fails(tmp_path):
    (tmp_path / "noise_interval.txt").write_text("4.78e-08\n")
    for phase in ("sample", "hold"):
        write_raw(tmp_path / f"noise_{phase}.raw", {
            "frequency": FREQ,
            "onoise_spectrum": one_pole(1e-16, 1e8),
            "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": one_pole(2e-16, 1e8),
            "onoise.m.xdut.xsampler.xmfb.msky130_fd_pr__nfet_01v8": -one_pole(1e-16, 1e8),
        })
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "negative noise" in result.stderr
    assert "noise_uv" not in result.stdout


def test_known_spectra_give_their_sum(tmp_path):
    (tmp_path / "noise_interval.txt").write_text("4.78e-08\n")
    amplifier = one_pole(1e-16, 1e8)
    switch = one_pole(4 * KT * 1e3, 1 / (2 * math.pi * 1e3 * 1e-12))
    for phase in ("sample", "hold"):
        write_raw(tmp_path / f"noise_{phase}.raw", {
            "frequency": FREQ,
            "onoise_spectrum": amplifier + switch,
            "onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": amplifier,
            "onoise_rin": switch,
        })
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    weighted = 1e-16 * 1e8 * math.pi / 2 * (1 - math.exp(-2 * math.pi * 1e8 * 4.78e-8))
    expected = math.sqrt(2 * (weighted + KT / 1e-12)) * 1e6
    assert float(figures["noise_uv"]) == pytest.approx(expected, rel=1e-3)

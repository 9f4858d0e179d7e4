"""Tests of the model bench's script on signals and parameters with known answers."""

import math
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

BAND = 0.8e-3


def exponential(rise, delay, tau, start, final, stop, step=0.05e-9):
    """A hold that starts delay after rise and settles from start to final with time constant tau."""
    trace, time = [], rise - 5e-9
    while time <= stop:
        value = start if time < rise + delay else final + (start - final) * math.exp(-(time - rise - delay) / tau)
        trace.append((time, value))
        time += step
    return trace


def test_settle_time_of_an_exponential():
    print("settle time of a known exponential, and of one twice as slow")
    rise, stop = 100e-9, 200e-9
    for tau in (4e-9, 8e-9):
        expected = 1.2 + tau * 1e9 * math.log(0.7 / BAND)
        measured = model_bench.settle_time(exponential(rise, 1.2e-9, tau, 0.6, 1.3, stop), rise, stop - 1e-9)
        print(f"  tau {tau * 1e9:.0f} ns: expected {expected:.3f} ns, measured {measured:.3f} ns")
        assert measured == pytest.approx(expected, rel=2e-3)


def test_settle_band_of_a_low_final_value():
    print("a final value of 0.5 V has a band of 0.5 mV, not 0.8 mV")
    rise, stop, tau = 100e-9, 200e-9, 4e-9
    expected = 1.2 + tau * 1e9 * math.log(0.8 / 0.5e-3)
    measured = model_bench.settle_time(exponential(rise, 1.2e-9, tau, 1.3, 0.5, stop), rise, stop - 1e-9)
    print(f"  expected {expected:.3f} ns, measured {measured:.3f} ns")
    assert measured == pytest.approx(expected, rel=2e-3)


def test_worse_hold_in_both_orders():
    print("the worse of the two timed holds is taken, whichever it is")
    rises = [index * 200e-9 for index in range(8)]
    openings = [rise + 190e-9 for rise in rises]
    up, down = model_bench.TIMED_HOLDS
    for slow_hold, fast_hold in ((up, down), (down, up)):
        trace = []
        for index, rise in enumerate(rises):
            tau = 8e-9 if index == slow_hold else 4e-9
            trace += [point for point in exponential(rise, 1e-9, tau, 0.6, 1.3, rise + 199e-9) if point[0] >= rise]
        found = model_bench.timed_holds(trace, rises, openings)
        slower = found["settle_up_ns"] if slow_hold == up else found["settle_down_ns"]
        print(f"  slow hold {slow_hold}: {found}")
        assert found["settle_ns"] == slower
        assert found["settle_ns"] > 1.5 * min(found["settle_up_ns"], found["settle_down_ns"])


def test_model_known_settling(tmp_path):
    print("the model with known parameters settles in its known time, in each mode")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    beta = 0.8
    params = {"VREF_V": 0.6, "HOLD_DELAY_NS": 1.5, "CS_F": 1e-12, "CIN_F": 0.25e-12, "CPAR_F": 0.0}
    for mode, gbw in (("FAST", 40e6), ("SLOW", 16e6)):
        params.update({f"GBW_{mode}_HZ": gbw, f"SR_{mode}_V_PER_US": 1e6, f"A0_{mode}_DB": 200.0,
                       f"OFFSET_{mode}_V": 0.0})
    for slow, gbw in ((0, 40e6), (1, 16e6)):
        found = model_bench.model_settle(params, slow, tmp_path / f"slow_{slow}")
        expected = 1.5 + 1e9 * math.log(0.7 / BAND) / (2 * math.pi * beta * gbw)
        print(f"  slow={slow}: expected {expected:.2f} ns, measured {found['settle_up_ns']:.2f} ns")
        assert found["settle_up_ns"] == pytest.approx(expected, rel=0.01)


def test_figures_read():
    print("figures are read from a simulator's log")
    found = model_bench.read_figures("noise\ngbw_mhz = 40.5\nbeta = 0.83\n", ["gbw_mhz", "beta"], "case")
    assert found == {"gbw_mhz": 40.5, "beta": 0.83}


@pytest.mark.parametrize("log", [
    "beta = 0.83\n",
    "gbw_mhz = forty\nbeta = 0.83\n",
    "gbw_mhz = nan\nbeta = 0.83\n",
    "Error: the servo did not put the open-loop output at its level\ngbw_mhz = 40\nbeta = 0.83\n",
    "",
])
def test_missing_or_garbled_figures_fail(log):
    print(f"a missing or garbled log fails: {log.splitlines()[:1]}")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(log, ["gbw_mhz", "beta"], "case")


def test_garbled_trace_fails(tmp_path):
    print("a garbled or unknown model output fails")
    for text in ("1.0 0.6\n1.05 abc\n", "1.0 0.6\n1.05 nan\n", "1.0\n"):
        path = tmp_path / "trace.txt"
        path.write_text(text)
        with pytest.raises(model_bench.BenchError):
            model_bench.read_trace(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_trace(tmp_path / "missing.txt")


def test_short_trace_fails():
    print("a trace that stops before the timed hold ends fails")
    trace = exponential(100e-9, 1e-9, 4e-9, 0.6, 1.3, 150e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.settle_time(trace, 100e-9, 199e-9)


def test_environment_missing(monkeypatch):
    print("the bench fails outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()


def test_flatten_drops_the_netlists_cells(tmp_path):
    print("included files are read in, less the cells that the netlist defines")
    (tmp_path / "cells.spice").write_text(".subckt kept a b\nR1 a b 1k\n.ends\n.subckt given a b\nR2 a b 2k\n.ends\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include cells.spice\nX1 1 0 given\n.end\n")
    lines = model_bench.flatten(tmp_path / "deck.sp", {"given"})
    print("  " + " | ".join(lines))
    assert ".subckt kept a b" in lines and "R1 a b 1k" in lines
    assert not any("R2" in line or "given a b" in line for line in lines)
    assert "X1 1 0 given" in lines and ".end" not in lines
    with pytest.raises(model_bench.BenchError):
        model_bench.flatten(tmp_path / "missing.sp", set())


def test_divider_wire_load_matches_the_top_level():
    print("the AC divider's top-plate wire load is the one the top level gives")
    pattern = r"(?m)^Cw_top\s+\S+\s+\S+\s+(\S+)"
    top = re.search(pattern, (ROOT / "circuits" / "fujara_hold.spice").read_text())
    deck = re.search(pattern, (ROOT / "benches" / "model_amp.sp").read_text())
    if not top or not deck:
        pytest.fail("Cw_top is missing from circuits/fujara_hold.spice or benches/model_amp.sp")
    print(f"  top level {top[1]}, model_amp.sp {deck[1]}")
    assert top[1] == deck[1]

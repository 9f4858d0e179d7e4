"""Tests of the model records' script on known schedules and on bad logs."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import model_records  # noqa: E402

FIGURES = {"a0_fast_db": 76.8, "gbw_fast_mhz": 40.4, "bw_closed_fast_mhz": 40.0, "sr_up_fast_v_per_us": 72.3,
           "offset_fast_mv": -0.6, "a0_slow_db": 77.3, "gbw_slow_mhz": 16.4, "bw_closed_slow_mhz": 16.0,
           "sr_up_slow_v_per_us": 19.9, "offset_slow_mv": -0.4,
           "beta_fast": 0.8, "hold_delay_ns": 1.2}


def test_parameters_from_the_printed_figures():
    print("the model bench's printed figures become the model's parameters; GBW is the closed loop's bandwidth over beta")
    params = model_records.parameters(FIGURES, 0.6)
    assert params["GBW_FAST_HZ"] == pytest.approx(50e6) and params["GBW_SLOW_HZ"] == pytest.approx(20e6)
    assert params["SR_SLOW_V_PER_US"] == pytest.approx(19.9) and params["OFFSET_FAST_V"] == pytest.approx(-0.6e-3)
    assert params["CS_F"] / (params["CS_F"] + params["CIN_F"] + params["CPAR_F"]) == pytest.approx(0.8)


def test_missing_figure_fails():
    print("a log without a parameter fails")
    figures = dict(FIGURES)
    del figures["bw_closed_slow_mhz"]
    with pytest.raises(model_bench.BenchError):
        model_records.parameters(figures, 0.6)


def test_missing_log_fails(tmp_path):
    print("a missing log fails")
    with pytest.raises(model_bench.BenchError):
        model_records.printed_figures(tmp_path / "command.log")


def test_clocked_events():
    print("each sample is taken at clk rising and read before the ADC opens, in both modes")
    for slow, half in ((0, 50e-9), (1, 200e-9)):
        events, stop = model_records.clocked_events([0.5, 1.3], slow, start=400e-9)
        times = [event[0] for event in events]
        assert times == sorted(times)
        rises = [event for event in events if event[1] == 1 and event[4] == 0]
        readings = [event for event in events if event[4] == 1]
        assert [event[3] for event in rises] == [0.5, 1.3]
        assert rises[1][0] - rises[0][0] == pytest.approx(2 * half * 1e9)
        assert readings[0][0] - rises[0][0] == pytest.approx((half - 2.4e-9) * 1e9)
        assert all(event[2] == slow for event in events)
        assert stop == pytest.approx(400e-9 + 5 * half)

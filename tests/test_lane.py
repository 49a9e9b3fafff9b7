import types

import numpy as np
import pytest

import lane


# sampling phase

BUDGET = {"peak_delay_ps": 9846.8, "channel_delay_ps": 9752.0, "sample_ps": -3}
FIGURES = {"summer_delay_ps": 18.0, "clock_delay_ps": 7.0, "l1_aperture_ps": 4.0}


def test_sampling_instant_counts_from_the_start_of_the_bit():
    plan = lane.run_plan({}, FIGURES, BUDGET)
    # half a UI to the middle of the bit, 94.8 ps of channel and CTLE beyond the line,
    # the 1 ns line, -3 ps from the peak and 18 ps through the summer
    expected = 31.25e-12 + 94.8e-12 + lane.CHANNEL_DELAY - 3e-12 + 18e-12
    assert plan["at_summer"] == pytest.approx(expected, abs=1e-15)
    # the buffered crossing comes 4 ps of aperture ahead of that instant
    edge = lane.TX_START + expected - 4e-12 - 7e-12
    assert plan["clock_delay"] == pytest.approx((edge - lane.CLOCK_EDGE / 2) % (2 * lane.UI), abs=1e-15)
    assert plan["aperture"] == pytest.approx(4e-12, abs=1e-18)


def test_longer_aperture_moves_the_clock_earlier():
    late = lane.run_plan({}, dict(FIGURES, l1_aperture_ps=9.5), BUDGET)
    plan = lane.run_plan({}, FIGURES, BUDGET)
    assert late["at_summer"] == plan["at_summer"]
    assert (plan["clock_delay"] - late["clock_delay"]) % (2 * lane.UI) == pytest.approx(5.5e-12, abs=1e-15)


def test_plan_needs_the_aperture():
    with pytest.raises(KeyError):
        lane.run_plan({}, {"summer_delay_ps": 18.0, "clock_delay_ps": 7.0}, BUDGET)


def test_later_clock_buffer_moves_the_source_earlier():
    slow = dict(FIGURES, clock_delay_ps=17.0)
    early = lane.run_plan({}, slow, BUDGET)["clock_delay"]
    late = lane.run_plan({}, FIGURES, BUDGET)["clock_delay"]
    assert (late - early) % (2 * lane.UI) == pytest.approx(10e-12, abs=1e-15)


def test_plan_windows_hold_the_bit_floor():
    plan = lane.run_plan({}, FIGURES, BUDGET)
    start, stop = plan["window"]
    assert round((stop - start) / lane.CYCLE) * 8 >= 508
    assert plan["first"] < start < stop < plan["stop"]
    assert plan["first"] < plan["dlev_switch"] < plan["last"]
    assert len(plan["bits"]) * lane.UI >= plan["stop"] - lane.TX_START


# codes

def test_sign_and_magnitude():
    assert lane.encode(5) == [1, 0, 1, 0, 0, 0, 0]
    assert lane.encode(-5) == [1, 0, 1, 0, 0, 0, 1]
    with pytest.raises(lane.LaneError):
        lane.encode(64)


# codes from the logic on the model

def fake_model(tmp_path, lines, status=0):
    script = tmp_path / "rx_model_sim"
    body = "".join(f"echo '{line}'\n" for line in lines)
    script.write_text(f"#!/bin/sh\n{body}exit {status}\n")
    script.chmod(0o755)
    return script


TRAINED = ["training_us = 127.05", "code_ctle1 = 4", "code_ctle2 = 3", "code_tap1 = -7",
           "code_tap2 = -25", "code_tap3 = 12", "code_dlev = 31", "code_trim0 = -1",
           "code_trim1 = 0", "code_trime = 2", "mean_code_tap1 = 2.50"]


def test_logic_codes_come_from_the_train_scenario(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.mp, "MODEL", fake_model(tmp_path, TRAINED))
    codes, _, _ = lane.logic_codes(tmp_path / "params.txt")
    assert codes == {"ctle1": 4, "ctle2": 3, "tap1": -7, "tap2": -25, "tap3": 12, "dlev": 31,
                     "trim0": -1, "trim1": 0, "trime": 2}


def test_logic_codes_need_every_code(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.mp, "MODEL", fake_model(tmp_path, TRAINED[:-3]))
    with pytest.raises(lane.LaneError):
        lane.logic_codes(tmp_path / "params.txt")


def test_a_failed_model_run_stops_the_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.mp, "MODEL", fake_model(tmp_path, TRAINED, status=1))
    with pytest.raises(lane.mp.ParameterError):
        lane.logic_codes(tmp_path / "params.txt")


def test_lane_runs_the_logic_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.mp, "MODEL", fake_model(tmp_path, TRAINED))
    monkeypatch.setattr(lane, "model_parameters", lambda *args: tmp_path / "params.txt")
    ctx = types.SimpleNamespace(dir=tmp_path, cpu={})
    parameters, codes = lane.lane_codes(ctx, {}, None, {})
    assert parameters == tmp_path / "params.txt"
    assert codes["tap1"] == -7 and codes["dlev"] == 31 and codes["ctle1"] == 4
    assert "model_train" in ctx.cpu
    assert not hasattr(lane, "CODE_SOURCE")


def test_a_model_that_cannot_train_stops_the_lane(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.mp, "MODEL", fake_model(tmp_path, TRAINED, status=1))
    monkeypatch.setattr(lane, "model_parameters", lambda *args: tmp_path / "params.txt")
    ctx = types.SimpleNamespace(dir=tmp_path, cpu={})
    with pytest.raises(lane.mp.ParameterError):
        lane.lane_codes(ctx, {}, None, {})


def test_missing_model_parameters_stop_the_lane(tmp_path, monkeypatch):
    def broken(*args):
        raise lane.mp.ParameterError("the summer step has not settled")
    monkeypatch.setattr(lane, "model_parameters", broken)
    ctx = types.SimpleNamespace(dir=tmp_path, cpu={})
    with pytest.raises(lane.mp.ParameterError):
        lane.lane_codes(ctx, {}, None, {})


# divider start in the lane deck

def test_divider_start_is_off_before_the_clocks_start():
    for line in lane.divider_start_lines().replace("{ramp}", "1e-09").splitlines():
        corners = line.split("pwl(")[1].rstrip(")").split()
        times, values = [float(text) for text in corners[::2]], [float(text) for text in corners[1::2]]
        assert times == sorted(times)
        assert values[-1] == 0 and max(values) == pytest.approx(120e-6)
        assert times[-1] < lane.SETTLE_TIME - 0.5e-6


def test_divider_start_drives_the_slave_outputs_of_both_dividers():
    top = (lane.ROOT / "circuits" / "rx_lane.sp").read_text().splitlines()
    slaves = {f"xlane.{line.split()[6]}" for line in top if line.split()[-1:] == ["cml_div2"]}
    assert len(slaves) == 2
    assert set(lane.DIVIDER_START_NODES) == slaves

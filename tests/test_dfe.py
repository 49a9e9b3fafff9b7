"""Tests of the DFE bench measurements on waveforms with known answers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench" / "dfe"))
import core_bench  # noqa: E402
import dfemeasure  # noqa: E402
import headroom  # noqa: E402
import pulse  # noqa: E402

UI = core_bench.UI


# crossings and delays

def test_crossing_times_and_directions():
    time = np.linspace(0, 10e-12, 1001)
    signal = np.sin(2 * np.pi * time / 4e-12)
    rising = dfemeasure.crossings(time, signal, direction=+1)
    falling = dfemeasure.crossings(time, signal, direction=-1)
    assert np.allclose(rising, [4e-12, 8e-12], atol=1e-15)
    assert np.allclose(falling, [2e-12, 6e-12], atol=1e-15)
    assert len(dfemeasure.crossings(time, signal)) == 4


def test_crossing_rejects_garbled_input():
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.crossings([0.0, 1.0], [0.0])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])


def test_delays_after_known_and_missing():
    delays = dfemeasure.delays_after([10e-12, 30e-12], [17e-12, 45e-12], 20e-12)
    assert np.allclose(delays, [7e-12, 15e-12])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.delays_after([10e-12, 30e-12], [17e-12], 20e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.delays_after([], [1e-12], 20e-12)


# settling

def test_settling_of_a_first_order_step():
    tau = 5e-12
    time = np.linspace(0, 100e-12, 20001)
    signal = np.where(time < 10e-12, 0.0, 0.4 * (1 - np.exp(-(time - 10e-12) / tau)))
    settle = dfemeasure.settling_time(time, signal, 10e-12, 0.95)
    assert settle == pytest.approx(tau * np.log(20), rel=0.01)
    # a falling step of the same shape settles in the same time
    settle_down = dfemeasure.settling_time(time, -signal, 10e-12, 0.95)
    assert settle_down == pytest.approx(settle, rel=1e-6)


def test_settling_against_a_given_whole_step():
    time = np.linspace(0, 50e-12, 5001)
    signal = 0.5 * (1 - np.exp(-time / 4e-12))
    start = 12e-12
    # judged on the whole 0.5 V step, the 5% band is already met at 4 tau less a little
    whole = dfemeasure.settling_time(time, signal, start, 0.95, step=0.5)
    assert whole == pytest.approx(4e-12 * np.log(20) - start, rel=0.01)


def test_settling_fails_without_a_step_or_time_to_settle():
    time = np.linspace(0, 10e-12, 101)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.settling_time(time, np.zeros_like(time), 1e-12)
    ringing = np.where(time < 2e-12, 0.0, 1.0 + 0.5 * np.sin(time * 1e12))
    ringing[-1] = 1.0
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.settling_time(time, ringing, 2e-12)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.settling_time(time, np.ones_like(time), 20e-12)


# decisions and thresholds

def test_ones_fraction_and_garbled_decisions():
    assert dfemeasure.ones_fraction([1, 0, 0, 1, 1, 1, 0, 1]) == pytest.approx(0.625)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.ones_fraction([])
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.ones_fraction([0, 1, 2])


def test_threshold_from_sweep_in_either_order():
    levels = [-0.02, -0.01, 0.0, 0.01, 0.02]
    ones = [0.0, 0.1, 0.3, 0.7, 1.0]
    assert dfemeasure.threshold_from_sweep(levels, ones) == pytest.approx(0.005)
    assert dfemeasure.threshold_from_sweep(levels[::-1], ones[::-1]) == pytest.approx(0.005)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.threshold_from_sweep(levels, [0.0] * 5)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.threshold_from_sweep(levels, [1.0] * 5)


def test_worst_picks_in_both_orders():
    assert dfemeasure.worst({"a": 1.2, "b": 1.4}) == ("b", 1.4)
    assert dfemeasure.worst({"b": 1.4, "a": 1.2}) == ("b", 1.4)
    assert dfemeasure.worst({"a": 0.3, "b": 0.5}, largest=False) == ("a", 0.3)
    assert dfemeasure.worst({"b": 0.5, "a": 0.3}, largest=False) == ("a", 0.3)
    with pytest.raises(dfemeasure.MeasurementError):
        dfemeasure.worst({})


# isolated pulse

def test_tap_window_and_applied_bits():
    time = np.linspace(0, 40 * UI, 40001)
    bit = 13
    # an h2 tap of phase 0 (own phase) on from 0.2 to 2.2 UI after the bit
    current = np.where((time > (bit + 0.2) * UI) & (time < (bit + 2.2) * UI), 1e-3, -1e-3)
    on_ui, off_ui = pulse.tap_window(time, current, bit)
    assert on_ui == pytest.approx(0.2, abs=0.01)
    assert off_ui == pytest.approx(2.2, abs=0.01)
    assert pulse.applied_bits(time, current, 0, bit) == [2]
    # one UI late, the same tap would land on no phase-0 instant inside its window but bit + 4
    late = np.where((time > (bit + 2.2) * UI) & (time < (bit + 4.2) * UI), 1e-3, -1e-3)
    assert pulse.applied_bits(time, late, 0, bit) == [4]
    # with the sign swapped the tap adds instead of subtracting, and no window is found
    with pytest.raises(dfemeasure.MeasurementError):
        pulse.tap_window(time, -np.ones_like(time) * 1e-3, bit)


def test_phases_of_bits():
    assert core_bench.phase_of(13) == 0
    assert core_bench.phase_of(14) == 1
    assert core_bench.sampling_instant(3) == pytest.approx(3 * UI)


# headroom netlist reading

CELL = """* a test cell
.subckt cell a b vcc vss
xq1 c1 a e1 vss npn13G2 Nx=1  $ comment
xm1 e1 vbn vss vss sg13_lv_nmos w=4u l=1u
+ m=2
xr1 vcc c1 vss rppd w=2u l=1u b=0
.ends cell
"""


def test_parse_cell_reads_ports_and_devices():
    ports, devices = headroom.parse_cell(CELL)
    assert ports == ["a", "b", "vcc", "vss"]
    names = {name: (model, nodes) for name, model, nodes in devices}
    assert names["xq1"] == ("npn13G2", ["c1", "a", "e1", "vss"])
    assert names["xm1"] == ("sg13_lv_nmos", ["e1", "vbn", "vss", "vss"])
    with pytest.raises(dfemeasure.MeasurementError):
        headroom.parse_cell("xq1 c b e vss npn13G2\n")


def test_node_names_map_ports_and_internal_nodes():
    ports = ["a", "b", "vcc", "vss"]
    nets = ["inp", "inn", "vcc", "0"]
    assert headroom.node_vector("xc", ports, nets, "a") == "v(inp)"
    assert headroom.node_vector("xc", ports, nets, "vss") is None
    assert headroom.node_vector("xc", ports, nets, "E1") == "v(xc.e1)"
    with pytest.raises(dfemeasure.MeasurementError):
        headroom.voltage({"v(a)": np.zeros(3)}, "v(b)")


def test_headroom_summary_picks_worst_and_flags_limits():
    hbt = {"xa.q1": (1.2, 0.5), "xb.q2": (1.55, 0.25)}
    tails = {"xa.m1": 0.45, "xb.m2": 0.28}
    lv = {"xa.m1": 0.9, "xb.m2": 1.4}
    for order in (1, -1):
        result = (dict(list(hbt.items())[::order]), dict(list(tails.items())[::order]),
                  dict(list(lv.items())[::order]))
        low_supply = headroom.summary(2.375, -40, result)
        assert low_supply["vce_max"] == (1.55, "xb.q2")
        assert low_supply["vce_min"] == (0.25, "xb.q2")
        assert low_supply["tail_min"] == (0.28, "xb.m2")
        assert low_supply["lv_max"] == (1.4, "xb.m2")
        assert len(low_supply["failures"]) == 4
        # the 0.3 V floors hold at the low supply only
        high_supply = headroom.summary(2.625, -40, result)
        assert len(high_supply["failures"]) == 2

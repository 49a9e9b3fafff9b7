"""Tests of the clock and demultiplexer measurements."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench" / "clocks"))

import clockmeasure as cm  # noqa: E402
import clockheadroom as headroom  # noqa: E402


def square(period, high_fraction, edge, stop, step=0.1e-12, delay=0.0):
    """Trapezoid clock between -0.3 and +0.3 with linear edges of the given 0-100% time."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    high = high_fraction * period
    value = np.where(phase < edge, -0.3 + 0.6 * phase / edge,
                     np.where(phase < high, 0.3,
                              np.where(phase < high + edge, 0.3 - 0.6 * (phase - high) / edge, -0.3)))
    return time, value


# crossings

def test_crossings_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 1.0, 1.0, -1.0])
    times, directions = cm.crossings(time, value)
    assert times == pytest.approx([0.5, 2.5])
    assert list(directions) == [1, -1]


def test_crossings_rejects_garbled_time():
    with pytest.raises(cm.MeasurementError):
        cm.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0])
    with pytest.raises(cm.MeasurementError):
        cm.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0])
    with pytest.raises(cm.MeasurementError):
        cm.crossings([0.0, 1.0], [0.0, 1.0, 2.0])


# duty cycle and period

@pytest.mark.parametrize("fraction", [0.4, 0.5, 0.6])
def test_duty_cycle_known(fraction):
    time, value = square(125e-12, fraction, 10e-12, 2e-9)
    # crossings sit at mid edge, so the high time is the flat top plus one edge
    assert cm.duty_cycle(time, value, start=0.1e-9) == pytest.approx(fraction, abs=0.002)


def test_duty_cycle_of_inverted_clock_is_complement():
    time, value = square(125e-12, 0.45, 10e-12, 2e-9)
    assert cm.duty_cycle(time, -value, start=0.1e-9) == pytest.approx(0.55, abs=0.002)


def test_duty_cycle_without_clock_fails():
    time = np.linspace(0.0, 1e-9, 1000)
    with pytest.raises(cm.MeasurementError):
        cm.duty_cycle(time, np.full_like(time, 0.2))


def test_period_known():
    time, value = square(250e-12, 0.5, 20e-12, 3e-9)
    assert cm.period(time, value) == pytest.approx(250e-12, rel=1e-3)


# edges

def test_edge_times_known():
    # 0-100% of 20 ps gives 20-80% of 12 ps; the fall is made twice as slow
    period = 250e-12
    time = np.arange(0.0, 2e-9, 0.05e-12)
    phase = np.mod(time, period)
    value = np.interp(phase, [0, 20e-12, 125e-12, 165e-12, period], [-0.3, 0.3, 0.3, -0.3, -0.3])
    rise, fall, swing = cm.edge_times(time, value)
    assert rise == pytest.approx(12e-12, rel=0.02)
    assert fall == pytest.approx(24e-12, rel=0.02)
    assert swing == pytest.approx(0.6, rel=0.01)


def test_edge_times_picks_the_slowest_edge_in_either_order():
    for slow_first in (True, False):
        edges = [30e-12, 10e-12] if slow_first else [10e-12, 30e-12]
        points_t, points_v, start = [0.0], [-0.3], 0.0
        for edge in edges:
            points_t += [start + 100e-12, start + 100e-12 + edge, start + 200e-12, start + 210e-12]
            points_v += [-0.3, 0.3, 0.3, -0.3]
            start += 250e-12
        points_t.append(start + 100e-12)
        points_v.append(-0.3)
        time = np.arange(0.0, points_t[-1], 0.05e-12)
        value = np.interp(time, points_t, points_v)
        rise, _, _ = cm.edge_times(time, value)
        assert rise == pytest.approx(0.6 * 30e-12, rel=0.02)


def test_edge_times_flat_fails():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(cm.MeasurementError):
        cm.edge_times(time, np.zeros_like(time))


# margins

def test_margins_known_and_sided():
    data = [0.0, 100.0, 200.0, 300.0]
    clock = [30.0, 130.0, 240.0]
    setup, hold = cm.margins(data, clock)
    assert setup == pytest.approx(30.0)
    assert hold == pytest.approx(60.0)
    # a clock that moves later trades setup for hold, never the other way
    setup_late, hold_late = cm.margins(data, [edge + 10.0 for edge in clock])
    assert setup_late == pytest.approx(40.0)
    assert hold_late == pytest.approx(50.0)


def test_margins_worst_in_either_order():
    data = [0.0, 100.0, 200.0]
    assert cm.margins(data, [20.0, 150.0]) == pytest.approx((20.0, 50.0))
    assert cm.margins(data, [150.0, 20.0]) == pytest.approx((20.0, 50.0))


def test_margins_without_bracketing_edges_fail():
    with pytest.raises(cm.MeasurementError):
        cm.margins([0.0, 100.0], [150.0, 200.0])
    with pytest.raises(cm.MeasurementError):
        cm.margins([], [10.0])


# sampling and alignment

def test_sample_signs_and_ambiguity():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.3, -0.3, 0.3, -0.3])
    assert list(cm.sample(time, value, [0.0, 1.0, 2.0])) == [1, 0, 1]
    with pytest.raises(cm.MeasurementError):
        cm.sample(time, value, [0.5])
    with pytest.raises(cm.MeasurementError):
        cm.sample(time, value, [4.0])


def test_prbs7_period_and_balance():
    bits = cm.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    with pytest.raises(ValueError):
        cm.prbs7(10, seed=0)


def test_align_finds_offset_and_rejects_errors():
    sent = cm.prbs7(100)
    assert cm.align(sent[7:47], sent) == 7
    broken = sent[7:47].copy()
    broken[20] ^= 1
    with pytest.raises(cm.MeasurementError):
        cm.align(broken, sent)
    # two bits swapped in order are an error too
    swapped = sent[7:47].copy()
    index = int(np.nonzero(swapped[:-1] != swapped[1:])[0][0])
    swapped[[index, index + 1]] = swapped[[index + 1, index]]
    with pytest.raises(cm.MeasurementError):
        cm.align(swapped, sent)
    with pytest.raises(cm.MeasurementError):
        cm.align(sent[:8], sent)


# device voltage check

CELL = """* test cell
.subckt cell a b vbn vcc vss
xq1 vcc a e vss npn13G2 Nx=1  $ note
xm1 e vbn vss vss sg13_lv_nmos w=4u l=1u m=2
.ends cell
"""


def test_devices_parse_terminals():
    ports, found = headroom.devices(CELL)
    assert ports == ["a", "b", "vbn", "vcc", "vss"]
    assert found == [("xq1", "npn13g2", ["vcc", "a", "e"]),
                     ("xm1", "sg13_lv_nmos", ["e", "vbn", "vss", "vss"])]
    with pytest.raises(cm.MeasurementError):
        headroom.devices("xq1 a b c vss npn13G2\n")


# bench data source

def test_pwl_bits_timing_and_levels():
    import clocktree as tree
    text = tree.pwl_bits([1, 0, 0, 1], 100e-12, 20e-12)
    points = [(float(time[:-1]), float(level)) for time, level in zip(text.split()[::2], text.split()[1::2])]
    # one bit is 125 ps at 8 Gb/s; the second change comes two bits after the first
    assert points == [(0.0, 0.0), (100.0, 0.0), (120.0, -0.3), (350.0, -0.3), (370.0, 0.0)]

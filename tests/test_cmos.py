import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
from cmos import measure  # noqa: E402
from cmos.bench import prbs7  # noqa: E402


def square(period, duty, cycles, step=1e-12, delay=0.0):
    time = np.arange(0, period * cycles, step)
    value = np.where(((time - delay) % period) < duty * period, 1.2, 0.0)
    return time, value


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, False) == pytest.approx([2.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5, True)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5, True)


def test_duty_cycle_known_answer():
    time, value = square(500e-12, 0.4, 6)
    assert measure.duty_cycle(time, value, 0.6, 0.0) == pytest.approx(0.4, abs=0.01)
    time, value = square(500e-12, 0.6, 6)
    assert measure.duty_cycle(time, value, 0.6, 0.0) == pytest.approx(0.6, abs=0.01)


def test_duty_cycle_needs_periods():
    time, value = square(500e-12, 0.5, 1)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.6, 0.0)


def test_launch_delays_pick_min_and_max_in_either_order():
    edges = np.array([0.0, 4e-9])
    outputs = [np.array([120e-12, 4e-9 + 90e-12]), np.array([4e-9 + 150e-12])]
    assert measure.launch_delays(edges, outputs, 1e-9) == pytest.approx((90e-12, 150e-12))
    outputs = [np.array([4e-9 + 150e-12]), np.array([90e-12, 4e-9 + 120e-12])]
    assert measure.launch_delays(edges, outputs, 1e-9) == pytest.approx((90e-12, 150e-12))


def test_launch_delays_fail_without_output_edges():
    with pytest.raises(measure.MeasureError):
        measure.launch_delays(np.array([0.0]), [np.array([5e-9])], 1e-9)


def test_edge_phase_tells_rising_from_falling():
    rise = np.array([0.0, 4e-9, 8e-9])
    fall = np.array([2e-9, 6e-9])
    kind, delay = measure.edge_phase(rise, fall, np.array([4e-9 + 10e-12, 8e-9 - 30e-12]))
    assert kind == "rise"
    assert delay == pytest.approx([10e-12, -30e-12])
    kind, delay = measure.edge_phase(rise, fall, np.array([6e-9 + 30e-12]))
    assert kind == "fall"
    assert delay == pytest.approx([30e-12])
    with pytest.raises(measure.MeasureError):
        measure.edge_phase(rise, fall, np.array([4.1e-9, 6.1e-9]))
    with pytest.raises(measure.MeasureError):
        measure.edge_phase(rise, np.array([]), np.array([4.1e-9]))


def test_logic_at_rejects_midlevel():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 1.2])
    assert list(measure.logic_at(time, value, np.array([0.1, 0.9]), 1.2)) == [0, 1]
    with pytest.raises(measure.MeasureError):
        measure.logic_at(time, value, np.array([0.5]), 1.2)


def test_stream_offsets_find_the_one_alignment():
    sent = prbs7(127)
    assert measure.stream_offsets(sent[40:72], sent) == [40]
    with pytest.raises(measure.MeasureError):
        measure.stream_offsets([], sent)


def test_stream_offsets_catch_a_word_in_reverse_bit_order():
    sent = prbs7(127)
    word = sent[16:24]
    assert not np.array_equal(word, word[::-1])
    received = np.concatenate([sent[8:16], word[::-1], sent[24:32]])
    assert measure.stream_offsets(received, sent) == []


def test_slot_offsets_known_lag():
    stream = np.random.RandomState(3).randint(0, 2, 400)
    index = 32 * np.arange(2, 12) + 5
    samples = stream[index - 37]
    assert measure.slot_offsets(samples, stream, index, range(96)) == [37]
    with pytest.raises(measure.MeasureError):
        measure.slot_offsets([], stream, [], range(96))


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64

import numpy as np
import pytest

import lanecheck as lc


def streams_from_line(line):
    """Split a line-order bit stream into the eight 2 Gb/s streams."""
    cycles = len(line) // 8
    line = np.asarray(line[: cycles * 8]).reshape(cycles, 8)
    return [line[:, 2 * position + phase] for phase in range(2) for position in range(4)]


# behavioural elements

def test_kit_instances_pass():
    text = "* top\n.subckt a x y vss\nxq1 x y vss vss npn13G2 Nx=1\n+ dtemp=0\n.ends a\nR1 x 0 50\n"
    assert lc.behavioural_lines(text) == []


@pytest.mark.parametrize("element", ["R1 x y 50", "C1 x y 1f", "B1 x 0 v=v(y)", "E1 x 0 y 0 2",
                                     "S1 x y c 0 sw", "Axor a b xor1", "V1 x 0 1"])
def test_ideal_elements_inside_a_block_are_found(element):
    text = f".subckt a x y vss\nxq1 x y vss vss npn13G2\n{element}\n.ends\n"
    found = lc.behavioural_lines(text)
    assert len(found) == 1 and found[0][1] == "a"


# bit compare

def test_interleave_restores_line_order():
    line = lc.prbs7(8 * 40)
    rebuilt = lc.interleave(streams_from_line(line))
    assert np.array_equal(rebuilt, line)
    offset, errors = lc.align(rebuilt, lc.prbs7(127))
    assert (offset, errors) == (0, 0)


def test_align_finds_latency():
    period = lc.prbs7(127)
    received = np.roll(np.tile(period, 5), -37)[:508]
    assert lc.align(received, period) == (37, 0)


def test_slip_between_phases_fails_compare():
    # phase 1 one 2 GHz cycle (two UI of its own stream) late: a slip the per-stream
    # alignment would not see
    line = lc.prbs7(8 * 80)
    streams = streams_from_line(line)
    slipped = streams[:4] + [np.roll(stream, 1) for stream in streams[4:]]
    offset, errors = lc.align(lc.interleave(slipped)[8:], lc.prbs7(127))
    assert errors > 100


def test_phase_order_swap_fails_compare():
    line = lc.prbs7(8 * 80)
    offset, errors = lc.align(lc.interleave(streams_from_line(line), phase1_lead=True),
                              lc.prbs7(127))
    assert errors > 100


def test_single_bit_error_counted():
    line = lc.prbs7(8 * 64)
    streams = streams_from_line(line)
    streams[5] = streams[5].copy()
    streams[5][10] ^= 1
    assert lc.align(lc.interleave(streams), lc.prbs7(127))[1] == 1


def test_word_bit_order():
    streams = [np.zeros(8, dtype=np.int8) for _ in range(8)]
    streams[6][3] = 1           # phase 0 is streams 0..3; stream 6 is phase 1, position 2
    word = lc.word_from_streams(streams, 0)
    assert np.nonzero(word)[0].tolist() == [8 * 3 + 2 * 2 + 1]


def test_garbled_bits_fail():
    with pytest.raises(lc.MeasurementError):
        lc.align(np.array([0, 1, 2]), lc.prbs7(127))
    with pytest.raises(lc.MeasurementError):
        lc.align(np.array([], dtype=np.int8), lc.prbs7(127))
    with pytest.raises(lc.MeasurementError):
        lc.interleave([np.ones(4)] * 7)


# waveforms

def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 10001)
    signal = np.sin(2 * np.pi * 4e9 * time - 0.3)
    rising = lc.crossings(time, signal, rising=True)
    falling = lc.crossings(time, signal, rising=False)
    expected = (0.3 / (2 * np.pi) + np.arange(4)) / 4e9
    assert np.allclose(rising, expected, atol=1e-14)
    assert np.allclose(falling, expected + 125e-12, atol=1e-14)


def test_eye_of_a_known_waveform():
    # a triangle pulse train sampled at its peaks: +-100 mV, one UI per bit
    ui = lc.UI
    bits = lc.prbs7(64)
    time = np.arange(0, 64 * ui, 0.25e-12)
    centres = (np.arange(64) + 0.5) * ui
    phase = (time % ui) / ui
    shape = 1 - np.abs(2 * phase - 1)          # 0 at the bit edges, 1 at the centre
    level = np.where(bits[np.minimum((time // ui).astype(int), 63)] == 1, 1.0, -1.0)
    signal = 0.1 * level * shape
    height, width = lc.eye(time, signal, centres[2:-2], bits[2:-2])
    assert height == pytest.approx(0.2, rel=1e-3)
    assert width == pytest.approx(1.0, abs=0.03)


def test_eye_width_shrinks_with_offset_instants():
    ui = lc.UI
    bits = lc.prbs7(64)
    time = np.arange(0, 64 * ui, 0.25e-12)
    phase = (time % ui) / ui
    level = np.where(bits[np.minimum((time // ui).astype(int), 63)] == 1, 1.0, -1.0)
    signal = 0.1 * level * (1 - np.abs(2 * phase - 1))
    instants = (np.arange(64) + 0.75)[2:-2] * ui
    height, width = lc.eye(time, signal, instants, bits[2:-2])
    assert height == pytest.approx(0.1, rel=1e-3)
    assert width == pytest.approx(0.75, abs=0.03)


def test_closed_eye_has_no_width():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.zeros_like(time)
    height, width = lc.eye(time, signal, [2e-10, 4e-10], [1, 0])
    assert height == 0 and width == 0


def test_eye_needs_both_levels_and_matching_labels():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(lc.MeasurementError):
        lc.eye(time, time, [1e-10, 2e-10], [1, 1])
    with pytest.raises(lc.MeasurementError):
        lc.eye(time, time, [1e-10, 2e-10], [1])
    with pytest.raises(lc.MeasurementError):
        lc.sample(time, time, [2e-9])


def test_mean_and_energy():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, 0.1, 0.3)
    assert lc.mean_over(time, current, 0, 1e-9) == pytest.approx(0.2, rel=1e-2)
    assert lc.mean_over(time, current, 0.6e-9, 1e-9) == pytest.approx(0.3)
    assert lc.energy_pj(0.25, 16e9) == pytest.approx(15.625)
    with pytest.raises(lc.MeasurementError):
        lc.mean_over(time, current, 0, 2e-9)
    with pytest.raises(lc.MeasurementError):
        lc.energy_pj(-0.1, 16e9)


def test_slot_matches():
    rng = np.random.default_rng(1)
    words = rng.integers(0, 2, size=(12, 32)).astype(np.int8)
    assert lc.slot_matches(words[:, 9], words) == [9]
    assert lc.slot_matches(1 - words[:, 9], words) == []
    with pytest.raises(lc.MeasurementError):
        lc.slot_matches(words[:5, 9], words)


def test_best_shift():
    whole = lc.prbs7(200)
    assert lc.best_shift(whole[37:37 + 64], whole) == (37, 0)
    damaged = whole[37:37 + 64].copy()
    damaged[[3, 40]] ^= 1
    assert lc.best_shift(damaged, whole) == (37, 2)
    with pytest.raises(lc.MeasurementError):
        lc.best_shift(whole, whole[:10])


# deserialised words

def words_of(stream_bits, start, count):
    return np.array(stream_bits[start:start + 8 * count], dtype=np.int8)


def test_expected_stream_matches_interleave():
    line = lc.prbs7(8 * 60)
    streams = streams_from_line(line)
    period = lc.prbs7(127)
    for stream in (0, 3, 4, 7):
        assert np.array_equal(lc.expected_stream(period, 0, stream, np.arange(60)), streams[stream])
    # cycles ahead of the aligned line are the pattern's earlier bits
    later = streams_from_line(lc.prbs7(8 * 70)[80:])
    assert np.array_equal(lc.expected_stream(period, 80, 5, np.arange(-10, 50)), streams[5][:60])
    assert np.array_equal(lc.expected_stream(period, 80, 5, np.arange(0, 50)), later[5][:50])


def test_deserialised_words_at_one_latency():
    period = lc.prbs7(127)
    streams = streams_from_line(lc.prbs7(8 * 64))
    words = {0: words_of(streams[0], 13, 5), 4: words_of(streams[4], 13, 5)}
    assert lc.deserialiser_errors(words, period, 0, 0, 64) == (0, 80)
    # the same words with the line aligned 16 bits later sit two cycles earlier
    shifted = streams_from_line(lc.prbs7(8 * 70)[16:])
    words = {0: words_of(shifted[0], 13, 5), 4: words_of(shifted[4], 13, 5)}
    assert lc.deserialiser_errors(words, period, 16, -4, 60) == (0, 80)


def test_deserialiser_bit_error_counted_in_either_stream():
    period = lc.prbs7(127)
    streams = streams_from_line(lc.prbs7(8 * 64))
    for damaged in (0, 4):
        words = {0: words_of(streams[0], 9, 4), 4: words_of(streams[4], 9, 4)}
        words[damaged][5] ^= 1
        assert lc.deserialiser_errors(words, period, 0, 0, 64) == (1, 64)


def test_slip_between_deserialisers_fails():
    period = lc.prbs7(127)
    streams = streams_from_line(lc.prbs7(8 * 64))
    words = {0: words_of(streams[0], 9, 4), 4: words_of(streams[4], 10, 4)}
    errors, compared = lc.deserialiser_errors(words, period, 0, 0, 64)
    assert compared == 64 and errors > 10


def test_deserialiser_words_garbled():
    period = lc.prbs7(127)
    streams = streams_from_line(lc.prbs7(8 * 64))
    with pytest.raises(lc.MeasurementError):
        lc.deserialiser_errors({}, period, 0, 0, 64)
    with pytest.raises(lc.MeasurementError):
        lc.deserialiser_errors({0: words_of(streams[0], 0, 3), 4: words_of(streams[4], 0, 2)},
                               period, 0, 0, 64)
    with pytest.raises(lc.MeasurementError):
        lc.expected_stream(period, 0, 8, np.arange(4))


# capture margins of the first demultiplexer stage

def square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, 1.0, -1.0)


def test_capture_margins_known_answer():
    time = np.arange(0, 4e-9, 0.1e-12)
    clock = square(time, 250e-12, 0.0)              # edges every 125 ps from 0
    data = square(time, 500e-12, 30e-12)            # changes 30 ps after an edge
    setup, hold = lc.capture_margins(time, data, clock, 0.2e-9, 3.8e-9)
    assert setup == pytest.approx(95e-12, abs=0.2e-12)
    assert hold == pytest.approx(30e-12, abs=0.2e-12)


def test_capture_margins_take_the_worst_transition():
    time = np.arange(0, 4e-9, 0.1e-12)
    clock = square(time, 250e-12, 0.0)
    late = square(time, 500e-12, 30e-12)
    late[time > 2e-9] = square(time, 500e-12, 110e-12)[time > 2e-9]
    setup, hold = lc.capture_margins(time, late, clock, 0.2e-9, 3.8e-9)
    assert setup == pytest.approx(15e-12, abs=0.2e-12)
    assert hold == pytest.approx(30e-12, abs=0.2e-12)
    early = square(time, 500e-12, 110e-12)
    early[time > 2e-9] = square(time, 500e-12, 30e-12)[time > 2e-9]
    assert lc.capture_margins(time, early, clock, 0.2e-9, 3.8e-9)[0] == pytest.approx(15e-12, abs=0.2e-12)


def test_capture_margins_need_transitions_and_edges():
    time = np.arange(0, 2e-9, 0.1e-12)
    clock = square(time, 250e-12, 0.0)
    with pytest.raises(lc.MeasurementError):
        lc.capture_margins(time, np.ones_like(time), clock, 0.2e-9, 1.8e-9)
    with pytest.raises(lc.MeasurementError):
        lc.capture_margins(time, square(time, 500e-12, 30e-12), np.ones_like(time), 0.2e-9, 1.8e-9)

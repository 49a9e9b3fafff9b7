import functools
import pathlib
import subprocess

import numpy as np
import pytest

import budget
import model_params as mp


# slopes

def test_relative_slope_keeps_its_sign():
    assert mp.relative_slope(0.9, 1.1, 145.0, 1.0) == pytest.approx(0.2 / 145)
    assert mp.relative_slope(1.1, 0.9, 145.0, 1.0) == pytest.approx(-0.2 / 145)
    # per volt of a 5% drop of 2.5 V: 2% less gain is +0.16 /V
    assert mp.relative_slope(1.0, 0.98, -0.125, 1.0) == pytest.approx(0.16)


def test_relative_slope_refuses_nothing_to_divide_by():
    with pytest.raises(mp.ParameterError):
        mp.relative_slope(1.0, 1.1, 145.0, 0.0)
    with pytest.raises(mp.ParameterError):
        mp.relative_slope(np.nan, 1.1, 145.0, 1.0)


# summer limit

def test_tanh_limit_finds_the_level():
    vin = np.linspace(-0.3, 0.3, 121)
    for level in (0.25, 0.5):
        out = level * np.tanh(1.3 * vin / level) + 0.002
        assert mp.tanh_limit(vin, out, 1.3) == pytest.approx(level, rel=0.01)


def test_tanh_limit_needs_a_bend():
    vin = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(mp.ParameterError):
        mp.tanh_limit(vin, 1.3 * vin, 1.3)
    with pytest.raises(mp.ParameterError):
        mp.tanh_limit(vin[:3], 1.3 * vin[:3], 1.3)
    with pytest.raises(mp.ParameterError):
        mp.tanh_limit(vin, np.full_like(vin, np.nan), 1.3)


# summer curve

def test_summer_curve_on_its_grid_less_its_offset():
    vin = np.linspace(-0.5, 0.5, 201)
    out = 0.34 * np.tanh(1.3 * vin / 0.34) + 0.004
    curve = mp.summer_curve(vin, out)
    assert curve.size == mp.CURVE_POINTS
    assert curve[mp.CURVE_POINTS // 2] == pytest.approx(0.0, abs=1e-9)
    assert curve[-1] == pytest.approx(0.34 * np.tanh(1.3 * 0.5 / 0.34), abs=1e-4)
    assert curve[0] == pytest.approx(-curve[-1], abs=1e-4)


def test_summer_curve_refuses_a_short_or_falling_sweep():
    vin = np.linspace(-0.5, 0.5, 201)
    with pytest.raises(mp.ParameterError):
        mp.summer_curve(vin[50:150], 1.3 * vin[50:150])
    with pytest.raises(mp.ParameterError):
        mp.summer_curve(vin, -1.3 * vin)
    with pytest.raises(mp.ParameterError):
        mp.summer_curve(vin, np.full_like(vin, np.nan))


# CTLE gain and limit

def test_ctle_limit_finds_the_level():
    linear = 0.38 * np.sin(np.arange(200) * 0.37)
    for level in (0.5, 0.83):
        gain, limit = mp.ctle_limit(linear, level * np.tanh(linear / level))
        assert limit == pytest.approx(level, rel=0.01)
        assert gain == pytest.approx(1.0, rel=0.003)


def test_ctle_limit_tells_a_gain_from_a_bend():
    linear = 0.2 * np.sin(np.arange(254) * 0.37)
    for gain in (0.95, 1.02):
        found, limit = mp.ctle_limit(linear, gain * linear)
        assert found == pytest.approx(gain, rel=0.002)
        assert limit == pytest.approx(20 * np.max(np.abs(linear)))
    found, limit = mp.ctle_limit(linear, 0.45 * np.tanh(0.95 * linear / 0.45))
    assert found == pytest.approx(0.95, rel=0.005)
    assert limit == pytest.approx(0.45, rel=0.02)


def test_a_straight_front_end_gets_a_limit_far_above_its_samples():
    linear = 0.38 * np.sin(np.arange(200) * 0.37)
    gain, limit = mp.ctle_limit(linear, linear)
    assert limit == pytest.approx(20 * np.max(np.abs(linear)))
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert np.max(np.abs(limit * np.tanh(linear / limit) - linear)) < 1e-3 * 0.38


def test_ctle_limit_refuses_an_unrelated_short_or_inverted_front_end():
    linear = 0.38 * np.sin(np.arange(200) * 0.37)
    with pytest.raises(mp.ParameterError):
        mp.ctle_limit(linear, np.roll(linear, 7))
    with pytest.raises(mp.ParameterError):
        mp.ctle_limit(linear[:5], linear[:5])
    with pytest.raises(mp.ParameterError):
        mp.ctle_limit(linear, -linear)
    with pytest.raises(mp.ParameterError):
        mp.ctle_limit(linear, 3 * linear)


# summer step

def first_order_step(tau, start=100.0, length=400.0, level=0.02, gain=1.3):
    time = np.arange(0.0, start + length, 0.5)
    rising = np.clip(time - start, 0, None)
    out = -gain * level + 2 * gain * level * (1 - np.exp(-rising / tau))
    return time, out


def test_summer_kernel_of_a_first_order_step():
    for tau in (8.0, 26.0):
        time, out = first_order_step(tau)
        kernel, delay = mp.summer_kernel(time, out, 100.0, step=1.0)
        assert delay == pytest.approx(tau * np.log(2), abs=0.1)
        assert np.sum(kernel) == pytest.approx(1.0)
        assert kernel[1] == pytest.approx(1 - np.exp(-1 / tau), rel=0.05)


def test_summer_kernel_refuses_a_falling_or_unsettled_step():
    time, out = first_order_step(10.0)
    with pytest.raises(mp.ParameterError):
        mp.summer_kernel(time, -out, 100.0, step=1.0)
    time, out = first_order_step(300.0)
    with pytest.raises(mp.ParameterError):
        mp.summer_kernel(time, out, 100.0, step=1.0)
    with pytest.raises(mp.ParameterError):
        mp.summer_kernel(time, out, 1000.0, step=1.0)


# summer tail

def tailed_step(share, tau, length=50e-9, start=1e-9, fast=8e-12, level=0.02, gain=1.3):
    time = np.concatenate([np.arange(0.0, start + 400e-12, 1e-12), np.arange(start + 400e-12, start + length, 50e-12)])
    rising = np.clip(time - start, 0, None)
    swing = 2 * gain * level
    out = -gain * level + swing * ((1 - share) * (1 - np.exp(-rising / fast)) + share * (1 - np.exp(-rising / tau)))
    return time, out


def test_summer_tail_finds_share_and_time_constant():
    for share, tau in ((0.045, 12e-9), (0.09, 6e-9), (-0.03, 10e-9)):
        found, time_constant = mp.summer_tail(*tailed_step(share, tau), 1e-9)
        assert found == pytest.approx(share, rel=0.03)
        assert time_constant == pytest.approx(tau, rel=0.03)


def test_summer_tail_refuses_no_tail_a_short_record_or_a_falling_step():
    time, out = tailed_step(0.0, 12e-9)
    with pytest.raises(mp.ParameterError):
        mp.summer_tail(time, out, 1e-9)
    time, out = tailed_step(0.045, 12e-9, length=15e-9)
    with pytest.raises(mp.ParameterError):
        mp.summer_tail(time, out, 1e-9)
    time, out = tailed_step(0.045, 12e-9)
    with pytest.raises(mp.ParameterError):
        mp.summer_tail(time, -out, 1e-9)
    out[len(out) // 2] = np.nan
    with pytest.raises(mp.ParameterError):
        mp.summer_tail(time, out, 1e-9)


# h1 share

UI = mp.UI


def h1_record(share, bits, step_ps=0.5, first=200e-12, h1=0.08, wrong=()):
    """Clock falling at first + j UI for even bits j, L1 1 deciding them, and an h1 share
    that ramps to `share` of its step by the next rising crossing and to all of it half a UI
    later."""
    time = np.arange(0.0, first + (len(bits) + 2) * UI, step_ps * 1e-12)
    clock = np.cos(np.pi * (time - first) / UI + np.pi / 2)
    decided = [bit ^ (j in wrong) for j, bit in enumerate(bits)]
    decision = np.full_like(time, 0.2 if decided[0] else -0.2)
    value = np.full_like(time, h1 if decided[0] else -h1)
    for j in range(2, len(bits), 2):
        at = first + j * UI
        decision[time >= at + 0.1 * UI] = 0.2 if decided[j] else -0.2
        before, goal = (h1 if decided[j - 2] else -h1), (h1 if decided[j] else -h1)
        after = time >= at
        moved = np.interp(time[after] - at, [0.0, UI, 1.5 * UI], [0.0, share, 1.0])
        value[after] = before + (goal - before) * moved
    return time, clock, decision, value


def test_h1_share_reads_the_settled_part():
    bits = mp.loop_bits()
    for share in (0.9, 0.6):
        mean, lowest, highest = mp.h1_share(*h1_record(share, bits), bits, 200e-12)
        assert mean == pytest.approx(share, abs=0.03)
        assert lowest <= mean <= highest


def test_h1_share_refuses_wrong_decisions_and_broken_records():
    bits = mp.loop_bits()
    with pytest.raises(mp.ParameterError):
        mp.h1_share(*h1_record(0.9, bits, wrong=(20,)), bits, 200e-12)
    time, clock, decision, value = h1_record(0.9, bits)
    with pytest.raises(mp.ParameterError):
        mp.h1_share(time, clock, decision, value, list(reversed(bits)), 200e-12)
    with pytest.raises(mp.ParameterError):
        mp.h1_share(time, clock, decision, np.zeros_like(value), bits, 200e-12)
    with pytest.raises(mp.ParameterError):
        mp.h1_share(time[: time.size // 2], clock[: time.size // 2], decision[: time.size // 2],
                    value[: time.size // 2], bits, 200e-12)


# pulse rows

def triangle(length, peak, height, width=40):
    time = np.arange(length)
    return height * np.clip(1 - np.abs(time - peak) / width, 0, None)


def pulse_set(length=8000):
    """Each pair peaks 2 steps later per ctle2 code and is 10 mV higher per ctle1 code."""
    table = np.zeros((8, 8, length))
    for first in range(8):
        for second in range(8):
            table[first, second] = triangle(length, 1000 + 2 * second, 0.1 + 0.01 * first)
    return table


def test_every_pair_is_read_at_the_chosen_pairs_instant():
    table = pulse_set()
    pulse, slope, index = mp.pulse_rows(table, (2, 3), 0, step=1.0, ui=62.5)
    assert index == 1006
    # pair (2, 3) at its own peak, pair (2, 7) 8 steps ahead of its peak
    assert pulse[mp.pair_index(2, 3), mp.PULSE_PRE] == pytest.approx(0.12)
    assert pulse[mp.pair_index(2, 7), mp.PULSE_PRE] == pytest.approx(0.12 * (1 - 8 / 40))
    # ahead of the peak the pulse rises: +height / width per step
    assert slope[mp.pair_index(2, 7), mp.PULSE_PRE] == pytest.approx(0.12 / 40)
    assert pulse.shape == (64, mp.PULSE_LEN) and slope.shape == pulse.shape


def test_sampling_offset_moves_the_instant():
    table = pulse_set()
    _, slope, index = mp.pulse_rows(table, (0, 0), -5, step=1.0, ui=62.5)
    assert index == 995
    assert slope[0, mp.PULSE_PRE] > 0
    _, slope, index = mp.pulse_rows(table, (0, 0), 5, step=1.0, ui=62.5)
    assert slope[0, mp.PULSE_PRE] < 0


def test_summer_kernel_delays_and_spreads_the_rows():
    table = pulse_set()
    plain, _, index = mp.pulse_rows(table, (2, 3), 0, step=1.0, ui=62.5)
    # a pure delay of 6 steps read 6 steps later gives the same rows
    kernel = np.zeros(10)
    kernel[6] = 1.0
    delayed, _, same = mp.pulse_rows(table, (2, 3), 0, step=1.0, ui=62.5, kernel=kernel, delay=6.0)
    assert same == index
    assert delayed == pytest.approx(plain)
    # a two-step average lowers the peak of a 40-step triangle by a quarter step's share
    averaged, _, _ = mp.pulse_rows(table, (2, 3), 0, step=1.0, ui=62.5, kernel=np.array([0.5, 0.5]))
    assert averaged[mp.pair_index(2, 3), mp.PULSE_PRE] == pytest.approx(0.12 * (1 - 0.5 / 40))


def test_pulse_rows_refuse_a_wrong_table():
    with pytest.raises(mp.ParameterError):
        mp.pulse_rows(np.zeros((8, 7, 100)), (0, 0), 0)


def test_pulse_row_length_fits_the_model():
    assert mp.PULSE_PRE == budget.PRE_CURSORS
    assert mp.PULSE_LEN <= 128


# parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    mp.write_parameters(path, [("summer_gain", 0, 1.32), ("tap_lsb", 2, 1.05e-3), ("pulse", 130, -2.5e-3)],
                        ["corner tt"])
    text = path.read_text()
    assert text.startswith("# corner tt\n")
    table = mp.read_parameters(path)
    assert table["summer_gain"][0] == pytest.approx(1.32)
    assert table["tap_lsb"][2] == pytest.approx(1.05e-3)
    assert table["pulse"][130] == pytest.approx(-2.5e-3)


def test_parameter_file_refuses_bad_values(tmp_path):
    with pytest.raises(mp.ParameterError):
        mp.write_parameters(tmp_path / "a.txt", [("noise_v", 0, np.nan)])
    with pytest.raises(mp.ParameterError):
        mp.write_parameters(tmp_path / "b.txt", [("Noise V", 0, 1.0)])
    garbled = tmp_path / "c.txt"
    garbled.write_text("summer_gain 0 1.3\ntap_lsb one 2e-3\n")
    with pytest.raises(mp.ParameterError):
        mp.read_parameters(garbled)
    short = tmp_path / "d.txt"
    short.write_text("summer_gain 1.3\n")
    with pytest.raises(mp.ParameterError):
        mp.read_parameters(short)


def test_model_output_is_read_by_name():
    text = "scenario train\ntraining_us = 181.5\nprbs31_errors = 0\nmode = MISSION\ncode_tap1 = -9\n"
    figures = mp.read_figures(text)
    assert figures == {"training_us": 181.5, "prbs31_errors": 0.0, "code_tap1": -9.0}


# staircase of the drift runs

def staircase(gain=1.3, tap=2.5e-3, trim=1.4e-3, tap2=1.2e-3, tap3=0.8e-3):
    vin = np.array([level[0] for level in mp.DRIFT_LEVELS])
    s0 = gain * vin
    s1 = gain * vin
    s0[3] -= tap * mp.DRIFT_CODE
    s0[4] -= trim * mp.DRIFT_CODE
    s1[4] -= 0.5 * trim * mp.DRIFT_CODE
    s0[5] -= tap2 * mp.DRIFT_CODE
    s0[6] -= tap3 * mp.DRIFT_CODE
    return s0, s1


def test_staircase_figures():
    figures = mp.staircase_figures(*staircase())
    assert figures["gain"] == pytest.approx(1.3)
    assert figures["tap1_out"] == pytest.approx(2.5e-3)
    assert figures["trim0_out"] == pytest.approx(1.4e-3)
    assert figures["trim1_out"] == pytest.approx(0.7e-3)
    assert figures["trim_in"] == pytest.approx(1.4e-3 / 1.3)
    assert figures["offset0_in"] == pytest.approx(0.0, abs=1e-12)
    assert figures["tap2_out"] == pytest.approx(1.2e-3)
    assert figures["tap3_out"] == pytest.approx(0.8e-3)
    swapped = mp.staircase_figures(*staircase(tap2=0.8e-3, tap3=1.2e-3))
    assert swapped["tap2_out"] == pytest.approx(0.8e-3)
    assert swapped["tap3_out"] == pytest.approx(1.2e-3)


def test_staircase_offset_keeps_its_sign():
    s0, s1 = staircase()
    figures = mp.staircase_figures(s0 + 0.0026, s1 - 0.0013)
    assert figures["offset0_in"] == pytest.approx(0.002)
    assert figures["offset1_in"] == pytest.approx(-0.001)
    assert figures["gain"] == pytest.approx(1.3)


def test_staircase_refuses_a_trim_of_the_wrong_sign():
    with pytest.raises(mp.ParameterError):
        mp.staircase_figures(*staircase(trim=-1.4e-3))
    with pytest.raises(mp.ParameterError):
        mp.staircase_figures(*staircase(tap=-2.5e-3))
    with pytest.raises(mp.ParameterError):
        mp.staircase_figures(*staircase(tap3=-0.8e-3))


def test_threshold_windows_sit_around_the_corners_points():
    levels, read = mp.threshold_levels(mp.threshold_windows(1.3, -0.0013, 0.13))
    vin = np.array([level[0] for level in levels])
    codes = np.array([level[1] for level in levels])
    assert len(read[0]) == mp.THRESHOLD_WINDOW_0.size
    assert len(read[mp.DLEV_CODE]) == mp.THRESHOLD_WINDOW_POINTS
    assert np.all(codes[read[0]] == 0) and np.all(codes[read[mp.DLEV_CODE]] == mp.DLEV_CODE)
    assert np.mean(vin[read[0]]) == pytest.approx(-0.001)
    assert vin[read[mp.DLEV_CODE]].min() == pytest.approx(0.07)
    assert vin[read[mp.DLEV_CODE]].max() == pytest.approx(0.17)
    # each window opens on its first level while the DAC settles
    assert levels[0] == levels[1] and read[0][0] == 1
    first = read[mp.DLEV_CODE][0]
    assert levels[first - 1] == levels[first]


def test_a_missed_window_moves_onto_the_extrapolated_crossing():
    # a preamplifier that bends away from its crossing: the line through the points
    # nearest zero still lands the window's middle near it
    vin = np.linspace(0.103, 0.250, 21)
    pre = 0.3 * (vin - 0.095) - 0.4 * (vin - 0.095) ** 2
    moved = mp.recentred_window(vin, pre)
    assert np.ptp(moved) == pytest.approx(np.ptp(vin))
    assert np.diff(moved) == pytest.approx(np.diff(vin))
    assert (moved[0] + moved[-1]) / 2 == pytest.approx(0.095, abs=0.01)
    assert moved[0] < 0.095 < moved[-1]


def test_a_flat_window_gives_no_extrapolated_crossing():
    with pytest.raises(mp.ParameterError):
        mp.recentred_window(np.linspace(0.1, 0.2, 21), np.full(21, 0.02))


def test_threshold_crossing_reads_the_summer_there():
    s0 = np.linspace(0.10, 0.20, 11)
    assert mp.threshold_crossing(s0, 5 * (s0 - 0.137)) == pytest.approx(0.137)
    assert mp.threshold_crossing(s0, -5 * (s0 - 0.163)) == pytest.approx(0.163)


def test_threshold_crossing_refuses_a_window_without_one_crossing():
    s0 = np.linspace(0.10, 0.20, 11)
    with pytest.raises(mp.ParameterError):
        mp.threshold_crossing(s0, s0 + 1.0)
    with pytest.raises(mp.ParameterError):
        mp.threshold_crossing(s0, np.sin(100 * s0))
    with pytest.raises(mp.ParameterError):
        mp.threshold_crossing(np.full(11, 0.15), s0 - 0.15)
    with pytest.raises(mp.ParameterError):
        mp.threshold_crossing(s0[:5], s0[:4])


# clock edges and jitter

def trapezoid_clock(ui=mp.UI, edge=20e-12, swing=0.3, late=0.7e-12, cycles=12, step=0.25e-12):
    """Differential clock of +-swing with linear edges; its falling crossings come UI + late
    after its rising ones."""
    time = np.arange(0, cycles * 2 * ui, step)
    phase = np.mod(time, 2 * ui)
    rise = np.clip((phase - (ui / 2 - edge / 2)) / edge, 0, 1)
    fall = np.clip((phase - (ui / 2 + ui + late - edge / 2)) / edge, 0, 1)
    return time, swing * (2 * (rise - fall) - 1)


def test_clock_edges_give_the_slope_and_the_late_phase():
    time, clock = trapezoid_clock()
    slope, delay = mp.clock_edges(time, clock, 0.0)
    assert slope == pytest.approx(0.6 / 20e-12, rel=1e-3)
    assert delay == pytest.approx(0.7e-12, abs=0.01e-12)
    _, early = mp.clock_edges(*trapezoid_clock(late=-0.4e-12), 0.0)
    assert early == pytest.approx(-0.4e-12, abs=0.01e-12)


def test_clock_edges_refuse_a_still_or_uneven_clock():
    time, clock = trapezoid_clock()
    with pytest.raises(mp.ParameterError):
        mp.clock_edges(time, np.full_like(time, 0.2), 0.0)
    with pytest.raises(mp.ParameterError):
        mp.clock_edges(time, clock, time[-1] - 100e-12)
    uneven = np.where(np.mod(time, 2 * mp.UI) > mp.UI, clock, np.clip(2 * clock, -0.3, 0.3))
    with pytest.raises(mp.ParameterError):
        mp.clock_edges(time, uneven, 0.0)
    with pytest.raises(mp.ParameterError):
        mp.clock_edges(time[:5], clock[:5], 0.0)


def test_clock_jitter_is_noise_over_slope():
    assert mp.clock_jitter(1.0e-3, 50e-3 / 1e-12) == pytest.approx(0.02e-12)
    for noise, slope in ((0.0, 5e10), (1e-3, -5e10), (float("nan"), 5e10)):
        with pytest.raises(mp.ParameterError):
            mp.clock_jitter(noise, slope)


def test_code_pins_follow_the_levels():
    text = mp.code_wave_lines("t1", "t1b", [0, 0, 32, -1])
    lines = text.split("\n")
    assert lines[0].startswith("vt10 t1b0 0 pwl(") and lines[0].endswith("{vdd*1})")
    assert lines[5].startswith("vt15 t1b5 0 pwl(") and "{vdd*1} " in lines[5]
    assert lines[6].startswith("vt16 t1b6 0 pwl(") and lines[6].endswith("{vdd*1})")
    assert lines[3] == "vt13 t1b3 0 {vdd*0}"


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return list(zip(words[::2], words[1::2]))


def test_codes_load_after_the_power_up():
    load = repr(mp.bench.CODE_LOAD)
    assert mp.bench.CODE_LOAD < mp.bench.SETTLE_TIME
    text = mp.code_wave_lines("t1", "t1b", [32, 0, 5])
    lines = text.split("\n")
    # bit 5 is on from the first level, so it is zero until the load
    assert pwl_points(lines[5])[:3] == [("0", "{vdd*0}"), (load, "{vdd*0}"),
                                        (repr(mp.bench.CODE_LOAD + mp.bench.CODE_EDGE), "{vdd*1}")]
    # bit 0 first turns on at the third level, after the load
    assert pwl_points(lines[0])[0] == ("0", "{vdd*0}")
    static = mp.bench.code_sources("t2", [f"t2b{index}" for index in range(7)], -1).split("\n")
    assert static[0] == f"vt20 t2b0 0 pwl(0 0 {load} 0 {repr(mp.bench.CODE_LOAD + mp.bench.CODE_EDGE)} {{vdd}})"
    assert static[1] == "vt21 t2b1 0 {vdd*0}"
    assert static[6].startswith("vt26 t2b6 0 pwl(0 0 ")


def test_latch_start_is_released_before_the_stimulus():
    lines = mp.bench.latch_start_lines().split("\n")
    assert [line.split()[1] for line in lines] == list(mp.bench.HELD_OUTPUTS)
    for line in lines:
        points = [(float(time), float(value)) for time, value in pwl_points(line)]
        assert points[0] == (0.0, 0.0)
        assert points[-1][1] == 0.0 and points[-1][0] < mp.bench.SETTLE_TIME
        assert max(value for _, value in points) == mp.bench.LATCH_START_CURRENT


# agreement

def test_eye_error_both_ways():
    assert mp.eye_error_pct(240.0, 200.0) == pytest.approx(20.0)
    assert mp.eye_error_pct(160.0, 200.0) == pytest.approx(20.0)
    assert mp.eye_error_pct(200.0, 100.0) == pytest.approx(100.0)


def test_eye_error_needs_an_open_transistor_eye():
    with pytest.raises(mp.ParameterError):
        mp.eye_error_pct(200.0, 0.0)
    with pytest.raises(mp.ParameterError):
        mp.eye_error_pct(np.nan, 200.0)


def test_missing_model_fails(tmp_path):
    with pytest.raises(mp.ParameterError):
        mp.run_model(tmp_path / "params.txt", "train", executable=tmp_path / "nothing")


# noise at the summer input

def test_front_end_noise_is_the_budgets_figure_at_the_pair(tmp_path):
    freq = np.geomspace(10e6, 50e9, 40)
    density = np.full((8, 8, 40), 4e-12)
    density[2, 3] *= 2
    path = tmp_path / "ctle.npz"
    np.savez(path, freq=freq, gain=np.ones((8, 8, 40), dtype=complex), noise_freq=freq, noise_density=density)
    assert mp.front_end_noise(path, (2, 3)) == pytest.approx(8e-12 * np.sqrt(40e9 - 10e6), rel=1e-3)
    assert mp.front_end_noise(path, (3, 2)) == pytest.approx(4e-12 * np.sqrt(40e9 - 10e6), rel=1e-3)
    assert mp.front_end_noise(path, (2, 3)) == budget.load_noise(path)[2, 3]


def test_front_end_noise_needs_a_noise_run(tmp_path):
    freq = np.geomspace(10e6, 50e9, 40)
    plain = tmp_path / "plain.npz"
    np.savez(plain, freq=freq, gain=np.ones((8, 8, 40), dtype=complex))
    with pytest.raises(mp.ParameterError):
        mp.front_end_noise(plain, (2, 3))
    short = tmp_path / "short.npz"
    np.savez(short, noise_freq=freq[:30], noise_density=np.full((8, 8, 30), 4e-12))
    with pytest.raises(mp.ParameterError):
        mp.front_end_noise(short, (2, 3))
    garbled = tmp_path / "garbled.npz"
    garbled.write_text("no numbers here")
    with pytest.raises(mp.ParameterError):
        mp.front_end_noise(garbled, (2, 3))


# the model's summer tail and h1 share

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "logic_params_tt.txt"


def needs_model(test):
    """The model's own tests fail, never skip, where the model is not built."""
    @functools.wraps(test)
    def run(*args, **kwargs):
        assert mp.MODEL.exists(), "the model is not built (make model-build)"
        return test(*args, **kwargs)
    return run


def model_eye(tmp_path, name, overrides, codes):
    params = tmp_path / f"{name}.txt"
    params.write_text(CASE.read_text() + "".join(f"{key} {value}\n" for key, value in overrides))
    code_file = tmp_path / f"{name}_codes.txt"
    mp.write_codes(code_file, {"ctle1": 2, "ctle2": 3, "tap1": 0, "tap2": 0, "tap3": 0, "dlev": 20,
                               "trim0": 0, "trim1": 0, "trime": 0, **codes})
    figures, _, _ = mp.run_model(params, "eye", codes=code_file)
    return figures["inner_eye_mv"]


@needs_model
def test_model_tail_takes_its_share_off_a_fast_eye(tmp_path):
    # with no taps and a time constant of a second the slow part never moves
    slow = [("summer_tail_s 0", 1.0)]
    plain = model_eye(tmp_path, "plain", slow, {})
    tailed = model_eye(tmp_path, "tailed", slow + [("summer_tail 0", 0.2)], {})
    assert tailed == pytest.approx(0.8 * plain, rel=1e-3)


@needs_model
def test_model_h1_share_leaves_the_rest_on_the_bit_before(tmp_path):
    # Equal h1 and h2 steps: with three quarters of h1 settled, h1 40 and h2 -20 act as h1 30
    # and h2 -10. With the shares swapped they would act as 10 and 10.
    equal = [("tap_lsb 2", 2.71e-3 / 1.317)]
    split = model_eye(tmp_path, "split", equal + [("h1_share 0", 0.75)], {"tap1": 40, "tap2": -20})
    whole = model_eye(tmp_path, "whole", equal, {"tap1": 30, "tap2": -10})
    swapped = model_eye(tmp_path, "swapped", equal, {"tap1": 10, "tap2": 10})
    assert split == pytest.approx(whole, rel=1e-6)
    assert abs(swapped - whole) > 5.0


def model_eye_with(tmp_path, name, text, codes, temp=None):
    params = tmp_path / f"{name}.txt"
    params.write_text(text)
    code_file = tmp_path / f"{name}_codes.txt"
    mp.write_codes(code_file, {"ctle1": 2, "ctle2": 3, "tap1": 0, "tap2": 0, "tap3": 0, "dlev": 20,
                               "trim0": 0, "trim1": 0, "trime": 0, **codes})
    command = [str(mp.MODEL), f"+params={params}", "+seed=1", "+scenario=eye", f"+codes={code_file}"]
    if temp is not None:
        command.append(f"+temp_c={temp}")
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    return mp.read_figures(result.stdout)["inner_eye_mv"]


def case_with(replace):
    """The logic case with every entry named in `replace` given by replace[name](value)."""
    lines = []
    for line in CASE.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in replace:
            line = f"{words[0]} {words[1]} {replace[words[0]](float(words[2])):.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@needs_model
def test_model_takes_the_hot_rows_halfway_at_65_c(tmp_path):
    # corner 25 C, hot 105 C: at 65 C the rows are halfway between P and 2P
    ramp = model_eye_with(tmp_path, "ramp", case_with({"pulse_hot": lambda v: 2 * v}), {}, temp=65)
    flat = model_eye_with(tmp_path, "flat", case_with({name: lambda v: 1.5 * v
                                                       for name in ("pulse", "pulse_cold", "pulse_hot")}), {})
    corner = model_eye_with(tmp_path, "corner", case_with({"pulse_hot": lambda v: 2 * v}), {})
    assert ramp == pytest.approx(flat, rel=1e-6)
    assert abs(ramp - corner) > 5.0
    # the cold rows play no part above the corner
    cold = model_eye_with(tmp_path, "cold", case_with({"pulse_hot": lambda v: 2 * v, "pulse_cold": lambda v: 0 * v}),
                          {}, temp=65)
    assert cold == pytest.approx(ramp, rel=1e-9)


@needs_model
def test_model_takes_the_cold_front_end_limit_at_minus_40_c(tmp_path):
    tight = {"ctle_limit_cold": lambda v: 0.1, "ctle_gain_cold": lambda v: 0.8}
    cold = model_eye_with(tmp_path, "cold", case_with(tight), {}, temp=-40)
    same = model_eye_with(tmp_path, "same", case_with({"ctle_limit": lambda v: 0.1, "ctle_gain": lambda v: 0.8,
                                                       **tight}), {})
    warm = model_eye_with(tmp_path, "warm", case_with(tight), {})
    assert cold == pytest.approx(same, rel=1e-6)
    assert abs(cold - warm) > 5.0


@needs_model
def test_model_tap_step_follows_its_own_slope(tmp_path):
    # 1% a kelvin: 40 K above the corner, code 10 of h1 acts as code 14
    sloped = model_eye_with(tmp_path, "sloped", case_with({"tap_tc": lambda v: 0.01}), {"tap1": 10}, temp=65)
    plain = model_eye_with(tmp_path, "plain", CASE.read_text(), {"tap1": 14})
    assert sloped == pytest.approx(plain, rel=1e-6)


@needs_model
def test_model_refuses_a_missing_or_impossible_tail(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("summer_tail ")]
    params = tmp_path / "missing.txt"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(mp.ParameterError):
        mp.run_model(params, "train")
    params.write_text(CASE.read_text() + "h1_share 0 0\n")
    with pytest.raises(mp.ParameterError):
        mp.run_model(params, "train")

"""Tests of the offset bench measurements on made-up slicers with known answers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import offset_deck as plan  # noqa: E402
import offset_measure as measure  # noqa: E402

MV = 1e-3


# the search

def test_search_walks_up_and_keeps_the_first_changed_code():
    steps = [(1, True), (2, True), (3, False), (4, False)]
    assert measure.search(True, steps) == (3, False)


def test_search_walks_down_after_a_zero():
    steps = [(-1, False), (-2, True), (-3, True)]
    assert measure.search(False, steps) == (-2, False)


def test_search_rejects_a_walk_the_wrong_way():
    with pytest.raises(measure.MeasurementError):
        measure.search(True, [(-1, True), (-2, False)])


def test_search_saturates_with_cal_fail():
    steps = [(code, True) for code in range(1, 64)]
    assert measure.search(True, steps) == (63, True)


def test_search_fails_when_the_walk_is_too_short():
    with pytest.raises(measure.MeasurementError):
        measure.search(False, [(-1, False), (-2, False)])


# trip points

def test_trip_of_a_known_line():
    levels = np.arange(-20, 21, 8) * MV
    level, slope = measure.trip(levels, 3.0 * (levels - 5 * MV))
    assert level == pytest.approx(5 * MV, abs=1e-9)
    assert slope == pytest.approx(3.0)


def test_trip_of_a_falling_line_keeps_its_sign():
    levels = np.arange(-20, 21, 8) * MV
    level, slope = measure.trip(levels, -2.0 * (levels + 7 * MV))
    assert level == pytest.approx(-7 * MV, abs=1e-9)
    assert slope == pytest.approx(-2.0)


@pytest.mark.parametrize("outputs", [[1.0, 2.0, 3.0], [1.0, -1.0, 1.0], [1.0, np.nan, -1.0], [1.0]])
def test_trip_rejects_none_two_or_garbled(outputs):
    with pytest.raises(measure.MeasurementError):
        measure.trip(np.arange(len(outputs)) * MV, outputs)


# whole figures on made-up waveforms

GAIN = 3.0
ZERO = 2 * MV   # summer input with the pads at zero, mission mode
MUTED = 0.4 * MV  # summer input left by mute


def slicer(offset, step, error=False):
    """A slicer that trips at offset + step * code at the summer input."""
    return {"offset": offset, "step": step, "error": error}


def trip_at(model, code):
    return model["offset"] + model["step"] * code


def make_data(models):
    """Waveforms sampled at the bench's reads, from one model a slicer."""
    own = {name: [] for name in measure.PROBES}
    summer = []
    for start, _, l1, error in plan.walk_slots():
        reads = plan.walk_reads(start)
        summer += [(reads["track0"], MUTED), (reads["track1"], MUTED)]
        for name, model in models.items():
            code = error if name == "error" else l1
            track, held, _ = measure.PHASES[name]
            value = GAIN * (MUTED - trip_at(model, code))
            own[name] += [(reads[track], value), (reads[held], 0.3 if value > 0 else -0.3)]
    for start, phase, window, l1, error, emf in plan.window_slots():
        l1, error = (0 if code == plan.HOLD else code for code in (l1, error))
        time = plan.window_read(start)
        level = ZERO + emf / plan.PAD_PER_SUMMER
        summer.append((time, level))
        for name, model in models.items():
            if measure.PHASES[name][2] == phase:
                code = error if name == "error" else l1
                own[name].append((time, GAIN * (level - trip_at(model, code))))
    times = np.array(sorted({time for pairs in [summer, *own.values()] for time, _ in pairs}))
    times = np.append(times, times[-1] + plan.PERIOD)

    def wave(pairs):
        pairs = sorted(pairs)
        return np.interp(times, [time for time, _ in pairs], [value for _, value in pairs])

    data = {"time": times, "v(c2p)": wave(summer), "v(c2n)": np.zeros_like(times)}
    for name, (positive, negative) in measure.PROBES.items():
        data[positive], data[negative] = wave(own[name]), np.zeros_like(times)
    return data


def expected_code(model):
    """The search by hand: count codes until the decision changes."""
    first = MUTED > trip_at(model, 0)
    code = 0
    while (MUTED > trip_at(model, code)) == first:
        code += 1 if first else -1
    return code


BASE = {"l1_0": slicer(-10.3 * MV, 1.0 * MV), "l1_1": slicer(4.6 * MV, 1.1 * MV),
        "error": slicer(-5.0 * MV, 3.7 * MV, error=True)}


def test_known_slicers():
    result = measure.figures(make_data(BASE))
    assert result["code_l1_0"] == expected_code(BASE["l1_0"]) == 11
    assert result["code_l1_1"] == expected_code(BASE["l1_1"]) == -4
    assert result["code_error"] == expected_code(BASE["error"]) == 2
    assert result["residual_l1_0_mv"] == pytest.approx((-10.3 + 11.0 - 2.0), abs=1e-6)
    assert result["residual_l1_1_mv"] == pytest.approx((4.6 - 4.4 - 2.0), abs=1e-6)
    assert result["residual_error_mv"] == pytest.approx((-5.0 + 7.4 - 2.0), abs=1e-6)
    assert result["residual_mv"] == pytest.approx(1.8, abs=1e-6)
    assert result["range_up_l1_0_mv"] == pytest.approx(63.0, abs=1e-6)
    assert result["range_up_error_mv"] == pytest.approx(12 * 3.7, abs=1e-6)
    assert result["trim_range_mv"] == pytest.approx(44.4, abs=1e-6)
    assert result["summer_zero_mv"] == pytest.approx(2.0, abs=1e-6)


def test_worst_residual_in_either_slicer():
    first = dict(BASE, l1_0=slicer(2.4 * MV, 1.5 * MV))
    last = dict(BASE, error=slicer(5.0 * MV, 4.0 * MV, error=True))
    worst_first = measure.figures(make_data(first))
    assert worst_first["residual_l1_0_mv"] == pytest.approx(-2.6, abs=1e-6)
    assert worst_first["residual_mv"] == pytest.approx(2.6, abs=1e-6)
    worst_last = measure.figures(make_data(last))
    assert worst_last["residual_error_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert worst_last["residual_mv"] == pytest.approx(5.0, abs=1e-6)


def test_least_range_in_either_slicer():
    narrow_first = dict(BASE, l1_0=slicer(0.2 * MV, 0.44 * MV))
    assert measure.figures(make_data(narrow_first))["trim_range_mv"] == pytest.approx(63 * 0.44, abs=1e-6)
    narrow_last = dict(BASE, error=slicer(-1.0 * MV, 2.0 * MV, error=True))
    assert measure.figures(make_data(narrow_last))["trim_range_mv"] == pytest.approx(12 * 2.0, abs=1e-6)


def test_missing_probe_fails():
    data = make_data(BASE)
    del data["v(ep)"]
    with pytest.raises(measure.MeasurementError):
        measure.figures(data)


def test_cut_run_fails():
    data = make_data(BASE)
    keep = data["time"] < plan.window_slots()[-1][0]
    with pytest.raises(measure.MeasurementError):
        measure.figures({name: values[keep] for name, values in data.items()})


def test_undecided_latch_fails():
    data = make_data(BASE)
    data["v(d1p)"] = np.clip(data["v(d1p)"], -0.05, 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.figures(data)


def test_analysis_time_from_the_log():
    assert measure.analysis_seconds("x\nTotal analysis time (seconds) = 61.5\n") == 61.5
    with pytest.raises(measure.MeasurementError):
        measure.analysis_seconds("no timing here")


# deck generator

def test_code_bits_are_sign_and_magnitude():
    assert plan.bits(37) == [1, 0, 1, 0, 0, 1, 0]
    assert plan.bits(-37) == [1, 0, 1, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        plan.bits(64)


def test_held_code_expressions_give_the_same_bits():
    import math
    for code in (-63, -37, -1, 0, 1, 22, 63):
        for index in range(7):
            text = plan.bit_level(plan.HOLD, index, "l1_0")[1:-1].replace("hold_l1_0", f"({code})")
            value = eval(text, {"floor": math.floor, "abs": abs, "vdd": 1.0})
            assert value == plan.bits(code)[index], (code, index)


def walk_rows(first_up, first_down, path_decisions):
    """Walk rows of a slicer whose track output crosses zero at code 2.5."""
    def output(code):
        return 0.003 * (2.5 - code)
    rows = [("up", 0, 0.0, output(0), first_up)]
    rows += [("up", code, 0.0, output(code), one) for code, one in path_decisions]
    rows += [("down", 0, 0.0, output(0), first_down)]
    rows += [("down", -code, 0.0, output(-code), not one) for code, one in path_decisions]
    return rows


def test_code_zero_may_change_after_a_walk_up_that_is_the_path():
    windows = {"centre": ([-0.01, 0.01], [-0.03, 0.03]), "up": ([0.05, 0.07], [-0.03, 0.03]),
               "down": ([-0.07, -0.05], [-0.03, 0.03])}
    steps = [(code, code < 3) for code in range(1, 64)]
    found = measure.slicer_figures(walk_rows(True, False, steps), windows, 0.0)
    assert found["code"] == 3
    # windows give a step of 0.12 / 126 V a code; the trip is half a step past zero
    assert found["residual"] == pytest.approx(0.5 * 0.12 / 126, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.slicer_figures(walk_rows(False, True, steps), windows, 0.0)


# review R8 runner

def test_r8_reads_printed_figures_and_fails_without_waveforms(tmp_path):
    import offset_r8
    assert offset_r8.values("code_l1_0 = 12\nresidual_l1_0_mv = -7.2\nnoise\n") == {
        "code_l1_0": 12.0, "residual_l1_0_mv": -7.2}
    with pytest.raises(measure.MeasurementError):
        offset_r8.sample_folder(tmp_path, 1)

"""Tests of the offset bench measurements on made-up slicers with known answers."""
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import offset_deck as plan  # noqa: E402
import offset_measure as measure  # noqa: E402

MV = 1e-3
CASES = pathlib.Path(__file__).resolve().parent / "cases"


# the search

def test_search_walks_up_and_keeps_the_changed_code():
    steps = [(0, True), (1, True), (2, True), (3, False)]
    assert measure.search(steps) == (3, False)


def test_search_walks_down_after_a_zero():
    steps = [(0, False), (-1, False), (-2, True)]
    assert measure.search(steps) == (-2, False)


def test_search_rejects_a_step_the_wrong_way():
    with pytest.raises(measure.MeasurementError):
        measure.search([(0, True), (-1, True), (-2, False)])


def test_search_rejects_steps_after_the_end():
    with pytest.raises(measure.MeasurementError):
        measure.search([(0, True), (1, False), (0, False)])


def test_search_saturates_with_cal_fail():
    steps = [(code, True) for code in range(0, 64)]
    assert measure.search(steps) == (63, True)


def test_two_sided_search_keeps_the_lower_middle():
    steps = [(0, True), (1, True), (2, True), (3, True), (4, False), (3, False), (2, False), (1, True)]
    assert measure.search(steps, both_sides=True) == (2, False)
    down = [(0, False), (-1, False), (-2, True), (-1, True), (0, False)]
    assert measure.search(down, both_sides=True) == (-1, False)
    with pytest.raises(measure.MeasurementError):
        measure.search(steps[:5], both_sides=True)


def test_search_fails_when_it_never_ends():
    with pytest.raises(measure.MeasurementError):
        measure.search([(0, False), (-1, False), (-2, False)])


# trip points

def test_trip_of_a_known_line_in_any_order():
    levels = np.array([9, -20, 1, 17, -7]) * MV
    level, slope = measure.trip(levels, 3.0 * (levels - 5 * MV))
    assert level == pytest.approx(5 * MV, abs=1e-9)
    assert slope == pytest.approx(3.0)


def test_trip_starts_from_the_nearest_level():
    # a bent response: the far level is in saturation, the near one on the line
    levels = np.array([-30, 4.5]) * MV
    outputs = np.array([-0.1, -0.5 * MV * 3])
    level, _ = measure.trip(np.append(levels, 6 * MV), np.append(outputs, 3 * MV))
    assert level == pytest.approx(5 * MV, abs=1e-9)


@pytest.mark.parametrize("outputs", [[1.0, 2.0, 3.0], [1.0, -1.0, 1.0], [1.0, np.nan, -1.0], [1.0]])
def test_trip_rejects_none_two_or_garbled(outputs):
    with pytest.raises(measure.MeasurementError):
        measure.trip(np.arange(len(outputs)) * MV, outputs)


# the trace in the run log

def test_trace_reads_a_known_log():
    found = measure.trace((CASES / "offset_trace.log").read_text())
    assert found["step"][:2] == [("l1_0", 4, 0, 1), ("l1_1", 4, 0, 1)]
    assert found["final"] == {"l1_1": (2, 0), "l1_0": (2, 0), "error": (-1, 0)}
    assert found["windows"] == [9]
    assert found["level"][1] == ("l1_1", "final", 2, 0.0101649)


def test_trace_rejects_a_garbled_line():
    text = (CASES / "offset_trace.log").read_text().replace("offset_step l1_0 5 1 1", "offset_step l1_0 5 x")
    with pytest.raises(measure.MeasurementError):
        measure.trace(text)


def test_trace_needs_its_window_start():
    text = (CASES / "offset_trace.log").read_text().replace("offset_windows 9", "")
    with pytest.raises(measure.MeasurementError):
        measure.trace(text)


# whole figures on made-up waveforms

GAIN = 3.0
ZERO = 2 * MV   # summer input with the pads at zero, mission mode
MUTED = 0.4 * MV  # summer input left by mute


def slicer(offset, step):
    """A slicer that trips at offset + step * code at the summer input."""
    return {"offset": offset, "step": step}


def trip_at(model, code):
    return model["offset"] + model["step"] * code


def run(models):
    """What the deck's .control would do with these slicers: the log it echoes and
    the waveforms at its reads."""
    points = {name: [] for slicer_name in plan.SLICERS for name in measure.probes(slicer_name)}
    points.update({name: [] for name in measure.SUMMER})
    log, codes = [], {}

    def put(time, summer, outputs):
        points["v(c2p)"].append((time, summer))
        points["v(c2n)"].append((time, 0.0))
        for name, value in outputs.items():
            positive, negative = measure.probes(name)
            points[positive].append((time, value))
            points[negative].append((time, 0.0))

    period = plan.DWELL_PERIODS
    for name in ("l1_0", "l1_1", "error"):
        code, previous = 0, None
        while True:
            one = MUTED > trip_at(models[name], code)
            time = plan.read_time(period, plan.GROUP[name])
            put(time, MUTED, {name: 0.3 if one else -0.3})
            log.append(f"offset_step {name} {period} {code} {int(one)}")
            period += 1
            if previous is not None and one != previous:
                break
            previous = one
            code += 1 if one else -1
        codes[name] = code
        log.append(f"offset_final {name} {code} 0")
    log.append(f"offset_windows {period}")
    start, slot = plan.windows_start(period), 0
    for name in plan.SLICERS:
        for window, code in (("final", codes[name]), ("up", plan.FULL_CODE), ("down", -plan.FULL_CODE)):
            centre = trip_at(models[name], code)
            for emf in (0.0, (centre - ZERO + 7 * MV) * plan.PAD_PER_SUMMER, (centre - ZERO - 2 * MV) * plan.PAD_PER_SUMMER):
                slot += 1
                level = ZERO + emf / plan.PAD_PER_SUMMER
                put(plan.level_read(start, slot), level, {name: GAIN * (level - centre)})
                log.append(f"offset_level {name} {window} {slot} {emf:.6g}")
    times = sorted({time for pairs in points.values() for time, _ in pairs})
    times.append(times[-1] + plan.LEVEL)
    data = {"time": np.array(times)}
    for name, pairs in points.items():
        pairs = sorted(pairs)
        data[name] = np.interp(times, [time for time, _ in pairs], [value for _, value in pairs])
    log.append("Total analysis time (seconds) = 12.5")
    return data, "\n".join(log) + "\n"


BASE = {"l1_0": slicer(-10.3 * MV, 1.0 * MV), "l1_1": slicer(4.6 * MV, 1.1 * MV),
        "error": slicer(-5.0 * MV, 0.9 * MV)}


def test_known_slicers():
    result = measure.figures(*run(BASE))
    assert result["code_l1_0"] == 11
    assert result["code_l1_1"] == -4
    assert result["code_error"] == 6
    assert result["residual_l1_0_mv"] == pytest.approx(-10.3 + 11.0 - 2.0, abs=1e-6)
    assert result["residual_l1_1_mv"] == pytest.approx(4.6 - 4.4 - 2.0, abs=1e-6)
    assert result["residual_error_mv"] == pytest.approx(-5.0 + 5.4 - 2.0, abs=1e-6)
    assert result["residual_mv"] == pytest.approx(1.8, abs=1e-6)
    assert result["untrimmed_l1_0_mv"] == pytest.approx(-12.3, abs=1e-6)
    assert result["range_up_l1_0_mv"] == pytest.approx(63.0, abs=1e-6)
    assert result["range_down_error_mv"] == pytest.approx(63 * 0.9, abs=1e-6)
    assert result["trim_range_mv"] == pytest.approx(63 * 0.9, abs=1e-6)
    assert result["step_l1_1_mv"] == pytest.approx(1.1, abs=1e-6)
    assert result["track_gain_l1_0"] == pytest.approx(GAIN)
    assert result["summer_zero_mv"] == pytest.approx(2.0, abs=1e-6)
    assert measure.analysis_seconds(run(BASE)[1]) == 12.5


def test_a_deck_that_kept_another_code_fails():
    data, log = run(BASE)
    with pytest.raises(measure.MeasurementError):
        measure.figures(data, log.replace("offset_final l1_0 11 0", "offset_final l1_0 12 0"))


def test_a_decision_the_waveform_does_not_show_fails():
    data, log = run(BASE)
    with pytest.raises(measure.MeasurementError):
        measure.figures(data, re.sub(r"(offset_step l1_1 \d+ 0) 0", r"\1 1", log, count=1))


def test_missing_probe_fails():
    data, log = run(BASE)
    del data["v(ep)"]
    with pytest.raises(measure.MeasurementError):
        measure.figures(data, log)


def test_cut_run_fails():
    data, log = run(BASE)
    keep = data["time"] < data["time"][-3]
    with pytest.raises(measure.MeasurementError):
        measure.figures({name: values[keep] for name, values in data.items()}, log)


def test_undecided_latch_fails():
    data, log = run(BASE)
    data["v(d1p)"] = np.clip(data["v(d1p)"], -0.05, 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.figures(data, log)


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


def test_deck_bit_expressions_give_the_same_bits():
    import math
    lines = plan.code_lines("l1_0", "code")
    for code in (-63, -37, -1, 0, 1, 22, 63):
        found = []
        magnitude = abs(code)
        for line in lines:
            if line.startswith("let bit = "):
                text = line[len("let bit = "):].replace("magnitude", str(magnitude))
                text = text.replace("code lt 0", str(int(code < 0)))
                found.append(int(eval(text, {"floor": math.floor})))
        assert found == plan.bits(code), code


def test_committed_deck_is_the_generators():
    assert (pathlib.Path(plan.DECK)).read_text() == plan.deck()


# review R8 runner

def test_r8_reads_printed_figures_and_fails_without_waveforms(tmp_path):
    import offset_r8
    assert offset_r8.values("code_l1_0 = 12\nresidual_l1_0_mv = -7.2\nnoise\n") == {
        "code_l1_0": 12.0, "residual_l1_0_mv": -7.2}
    with pytest.raises(measure.MeasurementError):
        offset_r8.sample_folder(tmp_path, 1)

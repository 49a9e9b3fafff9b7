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


# the logic's rule

def test_kept_code_rounds_the_mean_half_up():
    assert measure.kept_code([5] * 32 + [6] * 32) == 6
    assert measure.kept_code([5] * 33 + [6] * 31) == 5
    assert measure.kept_code([-5] * 32 + [-6] * 32) == -5
    assert measure.kept_code([-5] * 31 + [-6] * 33) == -6
    assert measure.kept_code([-1] * 32 + [0] * 32) == 0
    assert measure.kept_code([-1] * 33 + [0] * 31) == -1


@pytest.mark.parametrize("codes", [[3] * 63, [3] * 65, [3] * 63 + [2.5], []])
def test_kept_code_needs_64_whole_codes(codes):
    with pytest.raises(measure.MeasurementError):
        measure.kept_code(codes)


def test_dithering_without_memory_alternates_about_the_trip():
    # a one below 7.5 whatever came before: the flip comes at 8, then 7, 8, 7, ...
    kept, failed, visited = measure.dithered(lambda code, previous: code < 7.5)
    assert visited[:10] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 7]
    assert (kept, failed) == (8, False)   # 32 x 8 + 32 x 7 = 480, (480 + 32) >> 6 = 8
    kept, failed, _ = measure.dithered(lambda code, previous: code < -7.5)
    # the flip at -8, then -7, -8, ...: the mean -7.5 rounds up to -7, (-480 + 32) >> 6
    assert (kept, failed) == (-7, False)


def test_dithering_with_memory_walks_the_band():
    # after ones a one below up=5, after zeros a one at or below low=0
    kept, failed, visited = measure.dithered(measure.thresholds(True, 5, 0))
    assert visited[:13] == [0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0, 1, 2]
    # from the flip 5 4 3 2 1 0 1 2 3 4 six times and 5 4 3 2: sum 164, (164 + 32) >> 6 = 3
    assert (kept, failed) == (3, False)
    down, _, _ = measure.dithered(measure.thresholds(False, -11, -17))
    assert down == -14


def test_dithering_takes_the_flip_in_either_order_of_the_thresholds():
    # mirror images: sums 352 and -352, means 5.5 and -5.5, rounded half up
    up_first, _, _ = measure.dithered(measure.thresholds(True, 9, 2))
    down_first, _, _ = measure.dithered(measure.thresholds(False, -2, -9))
    assert (up_first, down_first) == (6, -5)


def test_dithering_saturates_with_cal_fail():
    assert measure.dithered(lambda code, previous: True)[:2] == (63, True)
    assert measure.dithered(lambda code, previous: False)[:2] == (-63, True)
    # a flip at +63 that would walk past full code in the dither
    kept, failed, _ = measure.dithered(measure.thresholds(True, 64, 61))
    assert (kept, failed) == (63, True)


def steps_for(decide, wait=0, full_search=False):
    """Decisions (period, code, one, state) of a slicer as the deck would make them;
    decide(code, previous) gives a decision after the one before (None at first)."""
    steps, period, code, previous = [], 0, 0, None
    for _ in range(wait):
        previous = decide(0, previous)
        steps.append((period, 0, int(previous), plan.WAIT))
        period += 1
    state, run, sign, counted = plan.DWELL_ZERO, wait, previous, []
    while True:
        one = bool(decide(code, previous))
        steps.append((period, code, int(one), state))
        period += 1
        changed = sign is not None and one != sign
        run, sign = (1, one) if sign is None or changed else (run + 1, sign)
        move = False
        if state == plan.DWELL_ZERO and run >= plan.DWELL:
            state, move = (plan.DITHERING if full_search else plan.WALK), True
            if full_search:
                move = True
        elif state == plan.WALK:
            if changed:
                state = plan.DWELL_FLIP
            else:
                move = True
        elif state == plan.DWELL_FLIP and run >= plan.DWELL:
            state, move = plan.WALK_BACK, True
        elif state == plan.WALK_BACK:
            if changed:
                return steps
            move = True
        elif state == plan.DITHERING:
            if counted or one != previous:
                counted.append(code)
            if len(counted) == plan.DITHER:
                return steps
            move = True
        previous = one
        if move:
            code += 1 if one else -1


def banded(init, up, low):
    return measure.thresholds(init, up, low)


def test_replay_of_the_short_way_finds_both_thresholds():
    found = measure.replay(steps_for(banded(True, 5, 0)))
    assert (found["init"], found["flip"], found["back"], found["up"], found["low"]) == (True, 5, 0, 5, 0)
    assert (found["kept"], found["fail"]) == (3, False)
    found = measure.replay(steps_for(banded(False, -11, -17), wait=40))
    assert (found["up"], found["low"], found["kept"]) == (-11, -17, -14)


def test_replay_of_the_full_search_keeps_the_logics_code():
    found = measure.replay(steps_for(banded(True, 5, 0), full_search=True), full_search=True)
    assert found["kept"] == measure.dithered(measure.thresholds(True, 5, 0))[0]


def test_replay_rejects_a_wrong_step_and_a_cut_search():
    steps = steps_for(banded(True, 5, 0))
    bad = list(steps)
    period, code, one, state = bad[plan.DWELL + 1]
    bad[plan.DWELL + 1] = (period, code - 2, one, state)
    with pytest.raises(measure.MeasurementError):
        measure.replay(bad)
    with pytest.raises(measure.MeasurementError):
        measure.replay(steps[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.replay(steps + [steps[-1]])
    with pytest.raises(measure.MeasurementError):
        measure.replay([])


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
    assert found["step"][:3] == [("l1_0", 0, 0, 1, 1), ("error", 0, 0, 0, 0), ("l1_1", 0, 0, 0, 1)]
    assert found["final"] == {"l1_1": (-1, 0), "l1_0": (2, 0), "error": (-1, 0)}
    assert found["walks"] == {"l1_0": (1, 2, 0, 1)}
    assert found["windows"] == [90]
    assert found["level"][1] == ("l1_1", "final", 2, 0.0101649)
    assert not found["full_search"]


def test_trace_rejects_a_garbled_line():
    text = (CASES / "offset_trace.log").read_text().replace("offset_step l1_0 32 1 1 2", "offset_step l1_0 32 x 1 2")
    with pytest.raises(measure.MeasurementError):
        measure.trace(text)


def test_trace_needs_its_window_start():
    text = (CASES / "offset_trace.log").read_text().replace("offset_windows 90", "")
    with pytest.raises(measure.MeasurementError):
        measure.trace(text)


# whole figures on made-up waveforms

GAIN = 3.0
ZERO = 2 * MV   # summer input with the pads at zero, mission mode
MUTED = 0.4 * MV  # summer input left by mute


def slicer(offset, step, memory=0.0):
    """A slicer that trips at offset + step * code at the summer input, and after a
    run of equal decisions favours the same decision by memory."""
    return {"offset": offset, "step": step, "memory": memory}


def trip_at(model, code):
    return model["offset"] + model["step"] * code


def decider(model):
    def decide(code, previous):
        pull = 0.0 if previous is None else (model["memory"] if previous else -model["memory"])
        return MUTED + pull > trip_at(model, code)
    return decide


def run(models, full_search=False):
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

    if full_search:
        log.append("offset_full_search")
    traces = {"l1_0": steps_for(decider(models["l1_0"]), full_search=full_search),
              "l1_1": steps_for(decider(models["l1_1"]), full_search=full_search)}
    traces["error"] = steps_for(decider(models["error"]), wait=len(traces["l1_0"]), full_search=full_search)
    end = 0
    for name, steps in traces.items():
        for period, code, one, state in steps:
            put(plan.read_time(period, plan.GROUP[name]), MUTED, {name: 0.3 if one else -0.3})
            log.append(f"offset_step {name} {period} {code} {one} {state}")
        found = measure.replay(steps, full_search)
        codes[name] = found["kept"]
        if not full_search:
            log.append(f"offset_walks {name} {int(found['init'])} {found['flip']} {int(found['turn'])} {found['back']}")
        log.append(f"offset_final {name} {found['kept']} 0")
        end = max(end, steps[-1][0] + 1)
    log.append(f"offset_windows {end}")
    start, slot = plan.windows_start(end), 0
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


BASE = {"l1_0": slicer(-10.3 * MV, 1.0 * MV, 2.5 * MV), "l1_1": slicer(4.6 * MV, 1.1 * MV),
        "error": slicer(-5.0 * MV, 0.9 * MV)}


def test_known_slicers():
    result = measure.figures(*run(BASE))
    # L1 0: a one below 13.2 after ones and below 8.2 after zeros, so it walks 14 down to
    # 8 and back; 64 codes from the flip sum to 710, (710 + 32) >> 6 = 11
    assert (result["up_l1_0"], result["low_l1_0"], result["band_l1_0"]) == (14, 8, 5)
    assert result["code_l1_0"] == 11
    # L1 1 trips at -3.8 codes: flip at -4, then -3, -4, ...; the mean -3.5 rounds to -3
    assert (result["up_l1_1"], result["low_l1_1"]) == (-3, -4)
    assert result["code_l1_1"] == -3
    # error: trips at 6 codes, dithers 6, 5; the mean 5.5 rounds to 6
    assert result["code_error"] == 6
    assert result["residual_l1_0_mv"] == pytest.approx(-10.3 + 11.0 - 2.0, abs=1e-6)
    assert result["residual_l1_1_mv"] == pytest.approx(4.6 - 3.3 - 2.0, abs=1e-6)
    assert result["residual_error_mv"] == pytest.approx(-5.0 + 5.4 - 2.0, abs=1e-6)
    assert result["residual_mv"] == pytest.approx(1.6, abs=1e-6)
    assert result["untrimmed_l1_0_mv"] == pytest.approx(-12.3, abs=1e-6)
    assert result["range_up_l1_0_mv"] == pytest.approx(63.0, abs=1e-6)
    assert result["range_down_error_mv"] == pytest.approx(63 * 0.9, abs=1e-6)
    assert result["trim_range_mv"] == pytest.approx(63 * 0.9, abs=1e-6)
    assert result["step_l1_1_mv"] == pytest.approx(1.1, abs=1e-6)
    assert result["track_gain_l1_0"] == pytest.approx(GAIN)
    assert result["summer_zero_mv"] == pytest.approx(2.0, abs=1e-6)
    assert measure.analysis_seconds(run(BASE)[1]) == 12.5


def test_the_worst_residual_is_found_in_either_order():
    # with 4 mV of memory L1 1 walks -8 to 0 and back, keeps -4 and leaves -1.8 mV,
    # worse than the error latch's -1.6 mV
    swapped = dict(BASE, l1_1=slicer(4.6 * MV, 1.1 * MV, 4.0 * MV))
    result = measure.figures(*run(swapped))
    assert (result["up_l1_1"], result["low_l1_1"], result["code_l1_1"]) == (0, -8, -4)
    assert result["residual_l1_1_mv"] == pytest.approx(-1.8, abs=1e-6)
    assert result["residual_mv"] == pytest.approx(1.8, abs=1e-6)


def test_full_search_keeps_the_logics_code():
    result = measure.figures(*run(BASE, full_search=True))
    assert result["code_l1_0"] == measure.dithered(decider(BASE["l1_0"]))[0]
    assert "up_l1_0" not in result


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


# the command bench

def test_deck_text_sets_parameters_and_tolerance(tmp_path):
    import offset
    text = offset.deck_text(tmp_path / "h.spice", tmp_path / "n.spice",
                            {"hold_codes": 1, "hold_l1_0": -7, "full_search": 0}, "reltol=0.8e-4")
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'h.spice'}"
    assert ".param hold_codes=1 hold_l1_0=-7 full_search=0" in lines
    assert ".option method=gear reltol=0.8e-4" in lines
    assert sum(line.startswith(".param hold_codes=") for line in lines) == 1


def test_temperature_header_and_a_header_without_one(tmp_path):
    import offset
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_tt\n.temp 25\n.param vdd=1.2\n")
    copy = offset.with_temperature(header, tmp_path / "cold", -40)
    assert copy.read_text() == ".lib x mos_tt\n.temp -40\n.param vdd=1.2\n"
    header.write_text(".lib x mos_tt\n")
    with pytest.raises(measure.MeasurementError):
        offset.with_temperature(header, tmp_path / "hot", 105)


def test_trace_rejects_a_step_with_a_missing_field():
    text = (CASES / "offset_trace.log").read_text().replace("offset_step l1_0 32 1 1 2", "offset_step l1_0 32 1 1")
    with pytest.raises(measure.MeasurementError):
        measure.trace(text)

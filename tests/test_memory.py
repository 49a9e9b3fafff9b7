"""Tests of the thermal memory figures on made-up latches with known trips."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import memory_fit as fit  # noqa: E402

MV = 1e-3
PS = 1e-12
PERIOD = 125e-12
SWEEP = (0.1, 0.2, 0.4, 0.8, 1.6, 3.2, 6.4, 12.8)


# a latch whose distance from its trip regenerates as K exp(t / tau) to the decided level

def reading_of(distance, scale=2e-3, tau=3 * PS, slower=1.0):
    """Signed regeneration time of a made-up latch; slower stretches the zeros' side."""
    sign = 1 if distance > 0 else -1
    stretch = 1.0 if sign > 0 else slower
    return sign * stretch * tau * math.log(scale / abs(distance)) + sign * 20 * PS


def calibration(trip, slicer="l1_0", slower=1.0):
    items = []
    for step in SWEEP:
        for sign in (1, -1):
            level = trip + sign * step * MV
            items.append({"slicer": slicer, "kind": "cal", "length": 0, "sign": 1, "period": 0,
                          "level": level, "reading": reading_of(level - trip, slower=slower)})
    return items


def probe(slicer, kind, length, sign, level, trip, slower=1.0):
    return {"slicer": slicer, "kind": kind, "length": length, "sign": sign, "period": 0,
            "level": level, "reading": reading_of(level - trip, slower=slower)}


def memory_after(length, first=0.4 * MV, rise=3 * MV, tau=5e-9):
    return first + rise * (1 - math.exp(-(length - 1) * PERIOD / tau))


def made_up_readings(offset=0.3 * MV, first=0.4 * MV, rise=3 * MV, tau=5e-9, long_memory=4 * MV,
                     asymmetry=0.0, drop=(), slower=1.0):
    items = []
    for slicer in fit.SLICERS:
        calibration_trip = offset - memory_after(1, first, rise, tau)
        items += calibration(calibration_trip, slicer, slower)
        for length in fit.RUNS:
            if length in drop:
                continue
            shift = memory_after(length, first, rise, tau)
            for sign in fit.SIGNS:
                trip = offset - sign * shift + asymmetry * (length > 1)
                items.append(probe(slicer, "run", length, sign, calibration_trip + 0.5 * MV, trip, slower))
        for sign in fit.SIGNS:
            items.append(probe(slicer, "long", 0, sign, calibration_trip, offset - sign * long_memory, slower))
        rest = memory_after(1, first, rise, tau)
        for delay in (2, 6, 14, 30, 62, 126):
            shift = rest + (long_memory - rest) * math.exp(-delay * PERIOD / tau)
            items.append(probe(slicer, "recovery", delay, -1, calibration_trip, offset + shift, slower))
    return items


# regeneration times

def regenerating(distance, edge=100 * PS, tau=3 * PS, gain=20.0, hold=fit.HOLD):
    time = np.linspace(0, edge + 2 * hold, 4001)
    out = np.clip(gain * distance * np.exp(np.clip(time - edge, 0, None) / tau), -0.3, 0.3)
    return time, out


def test_regeneration_time_of_an_exponential_latch():
    time, out = regenerating(1 * MV)
    expected = 3 * PS * math.log(fit.DECIDED / (20 * MV))
    assert fit.regeneration(time, out, 100 * PS) == pytest.approx(expected, abs=0.05 * PS)
    time, out = regenerating(-1 * MV)
    assert fit.regeneration(time, out, 100 * PS) == pytest.approx(-expected, abs=0.05 * PS)


def test_nearer_the_trip_regenerates_later():
    near = fit.regeneration(*regenerating(0.1 * MV), 100 * PS)
    far = fit.regeneration(*regenerating(2 * MV), 100 * PS)
    assert near > far > 0


def test_latch_decided_at_its_edge_gives_no_reading():
    with pytest.raises(fit.MeasurementError):
        fit.regeneration(*regenerating(20 * MV), 100 * PS)


def test_undecided_latch_gives_no_reading():
    with pytest.raises(fit.MeasurementError):
        fit.regeneration(*regenerating(1e-12), 100 * PS)


# calibration

def test_calibration_finds_its_trip_and_inverts_its_law():
    items = calibration(0.7 * MV)
    trip, law = fit.calibrate([item["level"] for item in items], [item["reading"] for item in items])
    assert trip == pytest.approx(0.7 * MV, abs=0.01 * MV)
    for distance in (-5 * MV, -0.3 * MV, 0.05 * MV, 2.5 * MV):
        assert law(reading_of(distance)) == pytest.approx(distance, rel=0.02)


def test_calibration_with_unequal_sides_in_both_orders():
    for slower in (1.3, 0.7):
        items = calibration(-1.1 * MV, slower=slower)
        trip, law = fit.calibrate([item["level"] for item in items], [item["reading"] for item in items])
        assert trip == pytest.approx(-1.1 * MV, abs=0.01 * MV)
        assert law(reading_of(-0.6 * MV, slower=slower)) == pytest.approx(-0.6 * MV, rel=0.02)
        assert law(reading_of(0.6 * MV, slower=slower)) == pytest.approx(0.6 * MV, rel=0.02)


def test_calibration_that_does_not_split_fails():
    items = calibration(0.0)
    levels = [item["level"] for item in items]
    readings = [abs(item["reading"]) for item in items]
    with pytest.raises(fit.MeasurementError):
        fit.calibrate(levels, readings)


def test_reading_faster_than_the_calibration_fails():
    items = calibration(0.0)
    _, law = fit.calibrate([item["level"] for item in items], [item["reading"] for item in items])
    with pytest.raises(fit.MeasurementError):
        law(reading_of(40 * MV))


# shifts, recovery and the time constant

def figures(items, spacing=128):
    trip, _ = fit.trips(items)
    result = {}
    for slicer in fit.SLICERS:
        balanced, table = fit.shifts(trip, slicer)
        delays, recovery = fit.recovery_curve(trip, slicer, balanced)
        tau, _, _ = fit.fit_recovery(delays, recovery, PERIOD)
        first, rise, rms = fit.fit_runs(fit.RUNS, [table[("run", n)]["memory"] for n in fit.RUNS], tau, PERIOD)
        result[slicer] = {"balanced": balanced, "table": table, "tau": tau, "first": first, "rise": rise}
    return result


def test_known_latch_gives_its_shifts_and_time_constant():
    result = figures(made_up_readings())["l1_0"]
    assert result["balanced"] == pytest.approx(0.3 * MV, abs=0.01 * MV)
    for length in fit.RUNS:
        row = result["table"][("run", length)]
        assert row["memory"] == pytest.approx(memory_after(length), abs=0.02 * MV)
        assert row["ones"] == pytest.approx(row["zeros"], abs=0.02 * MV)
    assert result["table"][("long", 0)]["memory"] == pytest.approx(4 * MV, abs=0.03 * MV)
    assert result["tau"] == pytest.approx(5e-9, rel=0.05)
    assert result["rise"] == pytest.approx(3 * MV, rel=0.05)


def test_twice_the_memory_reads_twice():
    one = figures(made_up_readings(first=0.2 * MV, rise=1.5 * MV))["error"]["table"][("run", 31)]["memory"]
    two = figures(made_up_readings(first=0.4 * MV, rise=3 * MV))["error"]["table"][("run", 31)]["memory"]
    assert two == pytest.approx(2 * one, rel=0.02)


def test_memory_that_favours_the_other_decision_reads_negative():
    result = figures(made_up_readings(first=-0.4 * MV, rise=-3 * MV, long_memory=-4 * MV))["l1_1"]
    assert result["table"][("run", 31)]["memory"] < -1.5 * MV
    assert result["table"][("long", 0)]["memory"] == pytest.approx(-4 * MV, abs=0.03 * MV)


def test_asymmetry_and_memory_are_told_apart():
    result = figures(made_up_readings(asymmetry=0.7 * MV))["l1_0"]
    row = result["table"][("run", 16)]
    assert row["asymmetry"] == pytest.approx(0.7 * MV, abs=0.02 * MV)
    assert row["memory"] == pytest.approx(memory_after(16), abs=0.02 * MV)
    assert row["zeros"] - row["ones"] == pytest.approx(1.4 * MV, abs=0.03 * MV)


def test_time_constant_follows_the_latch():
    assert figures(made_up_readings(tau=2e-9))["l1_0"]["tau"] == pytest.approx(2e-9, rel=0.05)


def test_missing_run_fails():
    with pytest.raises(fit.MeasurementError):
        figures(made_up_readings(drop=(16,)))


def test_growth_and_electrical_part_are_separated():
    result = figures(made_up_readings())["l1_0"]
    memory = [result["table"][("run", n)]["memory"] for n in fit.RUNS]
    growth, electrical = fit.separate(memory, result["rise"], result["tau"], PERIOD)
    assert growth == pytest.approx(memory_after(31) - memory_after(1), abs=0.03 * MV)
    heat = 3 * MV * (1 - math.exp(-PERIOD / 5e-9))
    assert electrical == pytest.approx(0.4 * MV - heat, abs=0.03 * MV)


def test_recovery_fit_on_a_known_curve():
    delays = np.array([2, 6, 14, 30, 62, 126], dtype=float)
    values = 1 * MV + 4 * MV * np.exp(-delays * PERIOD / 3e-9)
    tau, amplitude, rest = fit.fit_recovery(delays, values, PERIOD)
    assert tau == pytest.approx(3e-9, rel=1e-3)
    assert amplitude == pytest.approx(4 * MV, rel=1e-3)
    assert rest == pytest.approx(1 * MV, rel=1e-3)


# the log

LOG = """memory_side -1
memory_spacing 128
memory_timing 4e-08 1.5e-11 1.25e-10
memory_probe 0 cal 0 1 171 0
memory_probe 1 run 4 -1 900 0.00012
memory_probe 0 long 0 -1 3000 -0.0002
memory_worst_late 0
memory_end
"""


def test_log_is_read():
    log = fit.parse(LOG)
    assert log["spacing"] == 128 and log["side"] == -1
    assert log["timing"]["period"] == pytest.approx(125e-12)
    probes = log["probes"]
    assert probes[0]["slicers"] == ("l1_0",)
    assert probes[1]["slicers"] == ("l1_1",)
    assert probes[1]["sign"] == -1 and probes[1]["length"] == 4
    assert probes[2]["slicers"] == ("l1_0", "error")


def test_log_lines_behind_a_progress_report_are_read():
    text = LOG.replace("memory_probe 1 run", " Reference value :  9.92043e-08memory_probe 1 run")
    assert fit.parse(text)["probes"][1]["length"] == 4


@pytest.mark.parametrize("text", [
    LOG.replace("memory_end\n", ""),
    LOG.replace("memory_worst_late 0\n", ""),
    LOG + "memory_stopped_early\n",
    LOG + "tran simulation(s) aborted\n",
    LOG.replace("memory_side -1\n", ""),
    LOG.replace("memory_side -1", "memory_side 2"),
    LOG.replace("memory_probe 1 run 4 -1 900 0.00012", "memory_probe 1 run 4 1 900 0.00012"),
    LOG.replace("memory_probe 1 run 4 -1 900 0.00012", "memory_probe 1 run 4 2 900 0.00012"),
    LOG.replace("memory_probe 1 run 4 -1 900 0.00012", "memory_probe 1 run 4 -1 900"),
    LOG.replace("memory_probe 0 cal 0 1 171 0", "memory_probe 7 cal 0 1 171 0"),
    LOG.replace("memory_timing 4e-08 1.5e-11 1.25e-10\n", ""),
])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(fit.MeasurementError):
        fit.parse(text)


# the two sides' runs

def split_by_side(items):
    """Trips of made-up readings as two runs, one a side, each with its own calibration."""
    runs = []
    for side in (1, -1):
        own = [item for item in items if item["kind"] == "cal" or item["sign"] == side]
        trip, calibration = fit.trips(own)
        runs.append({"side": side, "trip": trip, "calibration": calibration})
    return runs


def made_up_both_sides(**options):
    items = made_up_readings(**options)
    for item in [item for item in items if item["kind"] == "recovery"]:
        mirrored = dict(item, sign=1, level=2 * 0.3 * MV - item["level"],
                        reading=-item["reading"])
        items.append(mirrored)
    return items


def test_runs_of_both_sides_merge_in_either_order():
    runs = split_by_side(made_up_both_sides())
    for order in (runs, runs[::-1]):
        trip, calibrations = fit.merge(order)
        balanced, table = fit.shifts(trip, "l1_0")
        assert table[("run", 31)]["memory"] == pytest.approx(memory_after(31), abs=0.02 * MV)
        assert calibrations["error"][(1, 0)] == pytest.approx(calibrations["error"][(-1, 0)], abs=1e-9)
        delays, values = fit.recovery_curve(trip, "l1_0", balanced)
        tau, _, _ = fit.fit_recovery(delays, values, PERIOD)
        assert tau == pytest.approx(5e-9, rel=0.05)


def test_one_run_of_both_sides_merges():
    items = made_up_both_sides()
    trip, calibration = fit.trips(items)
    merged, calibrations = fit.merge([{"side": 0, "trip": trip, "calibration": calibration}])
    _, table = fit.shifts(merged, "l1_1")
    assert table[("run", 16)]["memory"] == pytest.approx(memory_after(16), abs=0.02 * MV)


def test_runs_and_long_parts_merge():
    items = made_up_both_sides()
    runs = []
    for part, kinds in ((1, ("cal", "run")), (2, ("cal", "long", "recovery"))):
        trip, calibration = fit.trips([item for item in items if item["kind"] in kinds], [])
        runs.append({"side": 0, "part": part, "trip": trip, "calibration": calibration})
    merged, calibrations = fit.merge(runs)
    balanced, table = fit.shifts(merged, "l1_0")
    assert table[("run", 31)]["memory"] == pytest.approx(memory_after(31), abs=0.02 * MV)
    assert fit.recovery_curve(merged, "l1_0", balanced)[0].size == 6
    assert set(calibrations["l1_1"]) == {(0, 1), (0, 2)}
    with pytest.raises(fit.MeasurementError):
        fit.merge(runs[:1])


def test_stopped_run_is_read_up_to_its_stop_only_when_partial():
    text = LOG.replace("memory_probe 0 long", "memory_stopped_early 6.8e-07\nmemory_probe 0 long")
    with pytest.raises(fit.MeasurementError):
        fit.parse(text)
    log = fit.parse(text, partial=True)
    assert log["stopped"] and len(log["probes"]) == 2


def test_part_line_is_read():
    assert fit.parse(LOG)["part"] == 0
    assert fit.parse(LOG.replace("memory_spacing", "memory_part 2\nmemory_spacing"))["part"] == 2
    with pytest.raises(fit.MeasurementError):
        fit.parse(LOG.replace("memory_spacing", "memory_part 3\nmemory_spacing"))


def test_two_runs_of_one_side_fail():
    runs = split_by_side(made_up_both_sides())
    with pytest.raises(fit.MeasurementError):
        fit.merge([runs[0], runs[0]])
    with pytest.raises(fit.MeasurementError):
        fit.merge(runs[:1])
    with pytest.raises(fit.MeasurementError):
        fit.merge([dict(runs[0], side=0), runs[1]])


# readings from waveforms

def test_readings_follow_each_probes_own_edge_and_phase():
    start, delay = 100 * PS, 8 * PS
    time = np.arange(0, 1.6e-9, 0.1 * PS)
    clock = np.sin(2 * np.pi * 8e9 * (time - start))
    raw = {"time": time, "v(k0p)": clock / 2, "v(k0n)": -clock / 2}
    distances = {"v(d0p)": (3, 1 * MV), "v(d1p)": (5, -0.5 * MV), "v(ep)": (3, -2 * MV)}
    for name, (period, distance) in distances.items():
        edge = start + period * PERIOD - (PERIOD / 2 if name == "v(d1p)" else 0)
        out = np.where(time < edge, 0.0, 20 * distance * np.exp(np.clip(time - edge, 0, 80 * PS) / (3 * PS)))
        raw[name] = np.clip(out, -0.3, 0.3)
        raw[name.replace("p)", "n)")] = np.zeros_like(time)
    timing = {"start": start, "delay": delay, "period": PERIOD}
    probes = [{"slicers": ("l1_0", "error"), "kind": "run", "length": 4, "sign": 1, "period": 3, "level": 0.0},
              {"slicers": ("l1_1",), "kind": "run", "length": 4, "sign": 1, "period": 5, "level": 0.0}]
    result = {item["slicer"]: item["reading"] for item in fit.readings(raw, timing, probes)}
    for slicer, name in (("l1_0", "v(d0p)"), ("l1_1", "v(d1p)"), ("error", "v(ep)")):
        distance = distances[name][1]
        expected = math.copysign(3 * PS * math.log(fit.DECIDED / (20 * abs(distance))), distance)
        assert result[slicer] == pytest.approx(expected, abs=0.1 * PS)


def test_readings_without_a_clock_fail():
    time = np.linspace(0, 1e-9, 1001)
    raw = {"time": time, "v(k0p)": np.ones_like(time), "v(k0n)": np.zeros_like(time)}
    for name in ("v(d0p)", "v(d0n)", "v(d1p)", "v(d1n)", "v(ep)", "v(en)"):
        raw[name] = np.zeros_like(time)
    probes = [{"slicers": ("l1_1",), "kind": "run", "length": 1, "sign": 1, "period": 2, "level": 0.0}]
    with pytest.raises(fit.MeasurementError):
        fit.readings(raw, {"start": 0.0, "delay": 0.0, "period": PERIOD}, probes)


def test_recovery_faster_than_two_periods_gives_no_time_constant():
    delays = np.array([2, 6, 14, 30, 62, 126], dtype=float)
    values = np.array([1.0, -0.5, 0.8, -0.2, 0.1, 0.0]) * MV
    with pytest.raises(fit.MeasurementError):
        fit.fit_recovery(delays, values, PERIOD)


def test_a_slicer_out_of_reach_is_noted_and_the_others_kept():
    items = [item for item in made_up_readings() if not (item["slicer"] == "error" and item["kind"] == "cal")]
    with pytest.raises(fit.MeasurementError):
        fit.trips(items)
    failures = []
    trip, calibrations = fit.trips(items, failures)
    assert set(calibrations) == {"l1_0", "l1_1"} and len(failures) == 1
    assert not any(key[0] == "error" for key in trip)

"""Thermal memory of the slicers from the memory bench: trips after runs of equal
decisions, their shift at the summer input and the time constant of the shift.

A probe's trip is read from how fast its latch regenerates. The calibration probes of
each slicer, at known levels after alternating data, map the signed regeneration time
to the level's distance from that slicer's trip; every other probe is one level, and
its trip is the level less the distance that its regeneration time maps to."""
import argparse
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rawfile  # noqa: E402

RUNS = (1, 4, 16, 31)
SIGNS = (1, -1)
SLICERS = ("l1_0", "l1_1", "error")
OUTPUTS = {"l1_0": ("v(d0p)", "v(d0n)"), "l1_1": ("v(d1p)", "v(d1n)"), "error": ("v(ep)", "v(en)")}
PHASE = {"l1_0": 0, "l1_1": 1, "error": 0}
CALIBRATION_TARGET = {"0": "l1_0", "1": "l1_1", "2": "error"}

# a latch has decided once its output difference passes this, in volts
DECIDED = 0.2
# a latch holds for half a period after its edge; regeneration is read within this
HOLD = 60e-12
# calibration probes this close to the trip set the exponential law near it
NEAR = 2.5e-3
# Each slicer's first calibration probes halve the bracket onto its trip. They are left out
# of the law, because at tt they decided against the later probes 0.3 mV from the trip.
SEARCH = 6
# what the sequences' spacing may leave of a shift when the next run starts, in percent
LEFT_LIMIT = 5.0

SIDES = {1: "ones", -1: "zeros", 0: "both"}
# a whole deck, or its runs and its long runs with the recovery as two decks
PARTS = {0: "whole", 1: "runs", 2: "long"}

PROBE = re.compile(r"^memory_probe (\S+) (cal|run|long|recovery) (\S+) (\S+) (\S+) (\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


def parse(text, partial=False):
    """One run's log: its side, timing, spacing, latest stop and probes. Each probe is a
    dict with its slicers, kind, run length, sign, period and level. With partial, a run
    that stopped is read up to its stop, which is returned as its reason."""
    timing, spacing, side, late, ended, part, stopped = None, None, None, None, False, 0, None
    probes = []
    for line in text.splitlines():
        # ngspice's progress reports carry no newline, so a deck's line can follow one
        if "memory_" in line:
            line = line[line.index("memory_"):]
        reason = None
        if line.startswith("memory_stopped_early"):
            reason = "a stop of the deck missed its time"
        elif "simulation(s) aborted" in line or "Timestep too small" in line:
            reason = f"the transient stopped: {line.strip()}"
        if reason and not partial:
            raise MeasurementError(f"{reason}; the run is void")
        if reason:
            stopped = reason
            break
        try:
            if line.startswith("memory_timing "):
                start, delay, period = (float(field) for field in line.split()[1:4])
                timing = {"start": start, "delay": delay, "period": period}
            elif line.startswith("memory_spacing "):
                spacing = int(float(line.split()[1]))
            elif line.startswith("memory_side "):
                side = int(float(line.split()[1]))
            elif line.startswith("memory_part "):
                part = int(float(line.split()[1]))
            elif line.startswith("memory_worst_late "):
                late = float(line.split()[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"garbled line: {line!r}") from None
        if line.startswith("memory_end"):
            ended = True
        elif line.startswith("memory_probe"):
            match = PROBE.match(line)
            if not match:
                raise MeasurementError(f"garbled probe line: {line!r}")
            target, kind, length, sign, period, level = match.groups()
            try:
                length, sign, period, level = int(float(length)), int(float(sign)), int(float(period)), float(level)
            except ValueError:
                raise MeasurementError(f"garbled probe line: {line!r}") from None
            if sign not in SIGNS or not np.isfinite(level):
                raise MeasurementError(f"garbled probe line: {line!r}")
            if kind == "cal":
                if target not in CALIBRATION_TARGET:
                    raise MeasurementError(f"garbled probe line: {line!r}")
                slicers = (CALIBRATION_TARGET[target],)
            elif target == "0":
                slicers = ("l1_0", "error")
            elif target == "1":
                slicers = ("l1_1",)
            else:
                raise MeasurementError(f"garbled probe line: {line!r}")
            if kind != "cal" and side != 0 and sign != side:
                raise MeasurementError(f"a probe of the other side: {line!r}")
            probes.append({"slicers": slicers, "kind": kind, "length": length, "sign": sign,
                           "period": period, "level": level})
    if timing is None or spacing is None:
        raise MeasurementError("no timing or spacing line in the log")
    if side not in SIDES:
        raise MeasurementError("no side line in the log, or a side other than 1, -1 or 0")
    if part not in PARTS:
        raise MeasurementError(f"part {part} is not one of {sorted(PARTS)}")
    if stopped is None and (not ended or late is None):
        raise MeasurementError("the log stops before the deck's end")
    return {"timing": timing, "spacing": spacing, "side": side, "part": part, "late": late, "probes": probes,
            "stopped": stopped}


def crossings(time, signal, direction):
    below = signal[:-1] < 0 if direction > 0 else signal[:-1] > 0
    after = signal[1:] >= 0 if direction > 0 else signal[1:] <= 0
    index = np.nonzero(below & after)[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def regeneration(time, out, edge, hold=HOLD, decided=DECIDED):
    """Signed time from the clock edge until the output difference passes the decided
    level. A latch already past it at the edge, or undecided when its hold ends, gives no
    reading."""
    if not time[0] < edge < edge + hold < time[-1]:
        raise MeasurementError("the waveform does not cover a probe's hold")
    at_edge = float(np.interp(edge, time, out))
    if abs(at_edge) >= decided:
        raise MeasurementError(f"the latch reads {at_edge * 1e3:.0f} mV at its edge; the probe is too far from the trip")
    span = (time > edge) & (time < edge + hold)
    times = np.concatenate(([edge], time[span], [edge + hold]))
    values = np.interp(times, time, out)
    past = np.nonzero(np.abs(values) >= decided)[0]
    if past.size == 0:
        raise MeasurementError("the latch does not decide within its hold; the probe is too near the trip")
    index = past[0]
    v0, v1 = abs(values[index - 1]), abs(values[index])
    crossing = times[index - 1] + (decided - v0) / (v1 - v0) * (times[index] - times[index - 1])
    return np.sign(values[index]) * (crossing - edge)


def readings(raw, timing, probes, partial=False):
    """Signed regeneration time of every probe, for each slicer that it serves. With
    partial, a probe whose hold the waveform does not cover is left out."""
    time = raw["time"]
    clock = raw["v(k0p)"] - raw["v(k0n)"]
    rising = crossings(time, clock, +1)
    falling = crossings(time, clock, -1)
    if rising.size == 0 or falling.size == 0:
        raise MeasurementError("the clock does not switch")
    period = timing["period"]
    result = []
    for probe in probes:
        for slicer in probe["slicers"]:
            nominal = timing["start"] + timing["delay"] + probe["period"] * period - PHASE[slicer] * period / 2
            edges = rising if PHASE[slicer] == 0 else falling
            edge = edges[np.argmin(np.abs(edges - nominal))]
            if abs(edge - nominal) > period / 4:
                raise MeasurementError(f"no clock edge near the probe of period {probe['period']}")
            positive, negative = OUTPUTS[slicer]
            if partial and edge + HOLD >= time[-1]:
                continue
            try:
                reading = regeneration(time, raw[positive] - raw[negative], edge)
            except MeasurementError:
                # a calibration probe too near or too far from the trip only narrows the law
                if probe["kind"] == "cal":
                    continue
                raise
            result.append(dict(probe, slicer=slicer, reading=reading))
    return result


def calibrate(levels, readings_):
    """Law from a signed regeneration time to the distance from the trip, fitted on the
    calibration probes: distance = sign exp(a_sign - t / tau_sign) near the trip, and
    interpolated in log distance farther out. Returns (trip, law)."""
    levels, readings_ = np.asarray(levels, dtype=float), np.asarray(readings_, dtype=float)
    if len(levels) != len(readings_):
        raise MeasurementError("levels and readings differ in number")
    ones, zeros = levels[readings_ > 0], levels[readings_ < 0]
    if ones.size < 3 or zeros.size < 3:
        raise MeasurementError("the calibration needs three probes on each side of the trip")
    if ones.min() <= zeros.max():
        raise MeasurementError("the calibration's decisions do not split at one level")
    guess = (ones.min() + zeros.max()) / 2
    near = np.abs(levels - guess) <= NEAR
    if np.count_nonzero(near & (readings_ > 0)) < 2 or np.count_nonzero(near & (readings_ < 0)) < 2:
        raise MeasurementError("the calibration has too few probes near the trip")
    times = np.abs(readings_)
    up = readings_ > 0

    def residual(parameters):
        trip, a_up, a_down, log_tau_up, log_tau_down = parameters
        model = np.where(up, trip + np.exp(a_up - times / np.exp(log_tau_up)),
                         trip - np.exp(a_down - times / np.exp(log_tau_down)))
        return (model - levels)[near] / 1e-4

    span = max(times[near].max() - times[near].min(), 1e-12)
    start = [guess, np.log(1e-3) + times[near].mean() / (span / 2), np.log(1e-3) + times[near].mean() / (span / 2),
             np.log(span / 2), np.log(span / 2)]
    # the trip is held between the nearest decisions of either side
    margin = (ones.min() - zeros.max()) / 100
    lower = [zeros.max() + margin, -np.inf, -np.inf, -np.inf, -np.inf]
    upper = [ones.min() - margin, np.inf, np.inf, np.inf, np.inf]
    fit = least_squares(residual, start, bounds=(lower, upper))
    trip, a_up, a_down, log_tau_up, log_tau_down = fit.x
    if not fit.success:
        raise MeasurementError("the calibration finds no trip between its decisions")
    branches = {}
    for sign, mask, a, log_tau in ((1, up, a_up, log_tau_up), (-1, ~up, a_down, log_tau_down)):
        distance = sign * (levels[mask] - trip)
        if np.any(distance <= 0):
            raise MeasurementError("a calibration probe decided against its side of the trip")
        order = np.argsort(times[mask])
        branches[sign] = (times[mask][order], np.log(distance[order]), a, np.exp(log_tau))

    def law(reading):
        sign = 1 if reading > 0 else -1
        times_, logs, a, tau = branches[sign]
        t = abs(reading)
        if t < times_[0]:
            raise MeasurementError(f"a regeneration of {t * 1e12:.1f} ps is faster than any calibration probe")
        if t <= times_[-1]:
            return sign * float(np.exp(np.interp(t, times_, logs)))
        # nearer the trip than the nearest calibration probe: the exponential law, anchored there
        return sign * float(np.exp(logs[-1] - (t - times_[-1]) / tau))

    return float(trip), law


def trips(readings_, failures=None):
    """Trip point of every probed state of every slicer, in volts at the summer input.
    Given a list of failures, a slicer that cannot be read is noted there and left out;
    without one it raises."""
    result, calibrations = {}, {}
    for slicer in SLICERS:
        try:
            own, calibrations[slicer] = slicer_trips(readings_, slicer)
        except MeasurementError as error:
            if failures is None:
                raise
            failures.append(f"{slicer}: {error}")
            continue
        result.update(own)
    return result, calibrations


def slicer_trips(readings_, slicer):
    result = {}
    calibration = [item for item in readings_ if item["slicer"] == slicer and item["kind"] == "cal"]
    calibration = sorted(calibration, key=lambda item: item["period"])[SEARCH:]
    if not calibration:
        raise MeasurementError(f"no calibration probes for {slicer}")
    trip, law = calibrate([item["level"] for item in calibration], [item["reading"] for item in calibration])
    for item in readings_:
        if item["slicer"] != slicer or item["kind"] == "cal":
            continue
        key = (slicer, item["kind"], item["length"], item["sign"])
        if key in result:
            raise MeasurementError(f"two probes of {key}")
        result[key] = item["level"] - law(item["reading"])
    return result, trip


def shifts(trip, slicer, partial=False):
    """Shift of the trip after each run, positive where it favours the held decision. The
    balanced trip is the mean of the trips after a single one and a single zero, since a
    probe within alternating data always follows one or the other. With partial, a run
    without both probes is left out of the table instead of failing."""
    for sign in SIGNS:
        if (slicer, "run", 1, sign) not in trip:
            raise MeasurementError(f"{slicer}: no probe after a single {'one' if sign > 0 else 'zero'}")
    balanced = (trip[(slicer, "run", 1, 1)] + trip[(slicer, "run", 1, -1)]) / 2
    table = {}
    for kind, lengths in (("run", RUNS), ("long", (0,))):
        for length in lengths:
            missing = [sign for sign in SIGNS if (slicer, kind, length, sign) not in trip]
            if missing and partial:
                continue
            if missing:
                what = f"a run of {length}" if kind == "run" else "a long run"
                raise MeasurementError(f"{slicer}: no probe after {what} ({'ones' if missing[0] > 0 else 'zeros'})")
            ones = balanced - trip[(slicer, kind, length, 1)]
            zeros = trip[(slicer, kind, length, -1)] - balanced
            table[(kind, length)] = {"ones": ones, "zeros": zeros,
                                     "memory": (ones + zeros) / 2, "asymmetry": (zeros - ones) / 2}
    return balanced, table


def recovery_curve(trip, slicer, balanced):
    """Shift left after the long runs against the periods of alternating data since their
    end, positive where it still favours the run's decision. Where both sides recovered,
    each delay takes the mean of the two, so that an asymmetry of the trip drops out."""
    keys = [key for key in trip if key[0] == slicer and key[1] == "recovery"]
    by_sign = {}
    for key in keys:
        by_sign.setdefault(key[3], {})[key[2]] = -key[3] * (trip[key] - balanced)
    if not by_sign:
        raise MeasurementError(f"{slicer}: no recovery probes")
    delays = sorted(next(iter(by_sign.values())))
    if any(sorted(curve) != delays for curve in by_sign.values()):
        raise MeasurementError(f"{slicer}: the two sides recovered at different delays")
    if len(delays) < 3:
        raise MeasurementError(f"{slicer}: the recovery has {len(delays)} delays, at least 3 are needed")
    values = np.array([np.mean([curve[delay] for curve in by_sign.values()]) for delay in delays])
    return np.array(delays, dtype=float), values


def fit_recovery(delays, values, period):
    """values = rest + amplitude exp(-delay period / tau); returns (tau, amplitude, rest)."""
    delays, values = np.asarray(delays, dtype=float), np.asarray(values, dtype=float)
    if len(delays) != len(values) or len(delays) < 3:
        raise MeasurementError("the recovery fit needs at least three delays")
    time = delays * period

    def residual(parameters):
        amplitude, rest, log_tau = parameters
        return (rest + amplitude * np.exp(-time / np.exp(log_tau)) - values) / 1e-4

    start = [values[0] - values[-1], values[-1], np.log(max(time[-1] / 4, period))]
    result = least_squares(residual, start)
    amplitude, rest, log_tau = result.x
    tau = float(np.exp(log_tau))
    if not result.success or not 2 * period < tau < 10 * time[-1]:
        raise MeasurementError("the recovery fit finds no time constant")
    return tau, float(amplitude), float(rest)


def fit_runs(lengths, memory, tau, period):
    """memory(N) = first + rise (1 - exp(-(N - 1) period / tau)) at the recovery's tau;
    returns (first, rise, rms of the residual)."""
    lengths, memory = np.asarray(lengths, dtype=float), np.asarray(memory, dtype=float)
    if len(lengths) < 3:
        raise MeasurementError("the run-length fit needs at least three lengths")
    basis = np.column_stack((np.ones_like(lengths), 1 - np.exp(-(lengths - 1) * period / tau)))
    (first, rise), *_ = np.linalg.lstsq(basis, memory, rcond=None)
    rms = float(np.sqrt(np.mean((basis @ [first, rise] - memory) ** 2)))
    return float(first), float(rise), rms


def separate(memory, rise, tau, period):
    """Growth of the memory from the shortest to the longest run, and the electrical part of
    the single-decision memory: that memory less one period's heat at the fitted law, the
    most that one decision can have warmed its pair."""
    heat = rise * (1 - np.exp(-period / tau))
    return float(memory[-1] - memory[0]), float(memory[0] - heat)


def merge(runs, partial=False):
    """Trips of the runs of one corner as one table, and each slicer's calibration trip in
    each run, keyed by (side, part). The runs must hold ones and zeros, each side whole or
    in its two parts. They share their deck up to the first sequence, so their calibrations
    must agree."""
    keys = [(run["side"], run.get("part", 0)) for run in runs]
    if len(set(keys)) != len(keys):
        raise MeasurementError(f"two runs of one side and part: {sorted(keys)}")
    sides = sorted({side for side, _ in keys})
    if sides not in ([0], [-1, 1]):
        raise MeasurementError(f"one run of both sides or one run of each side is needed, got sides {sides}")
    for side in sides:
        parts = sorted(part for own, part in keys if own == side)
        if parts not in ([0], [1, 2]) and not partial:
            raise MeasurementError(f"side {side} needs a whole run or its two parts, got parts {parts}")
    trip, calibrations = {}, {slicer: {} for slicer in SLICERS}
    for run, key in zip(runs, keys):
        for probe, value in run["trip"].items():
            if probe in trip:
                raise MeasurementError(f"two probes of {probe}")
            trip[probe] = value
        for slicer in SLICERS:
            if slicer in run["calibration"]:
                calibrations[slicer][key] = run["calibration"][slicer]
    return trip, calibrations


def report(logs, partial=False):
    """Figures from (log text, raw vectors) of each run, and the checks that they failed.
    A slicer whose recovery gives no time constant has no figures that need one. With
    partial, runs that stopped are read up to their stop and counted as failures."""
    runs, failures = [], []
    for index, (text, raw) in enumerate(logs):
        log = parse(text, partial)
        if log["stopped"]:
            failures.append(f"run {index + 1} ({SIDES[log['side']]}, {PARTS[log['part']]}): {log['stopped']}")
        trip, calibration = trips(readings(raw, log["timing"], log["probes"], partial), failures)
        runs.append(dict(log, trip=trip, calibration=calibration))
    if len({run["timing"]["period"] for run in runs}) != 1 or len({run["spacing"] for run in runs}) != 1:
        raise MeasurementError("the runs differ in period or spacing")
    period, spacing = runs[0]["timing"]["period"], runs[0]["spacing"]
    trip, calibrations = merge(runs, partial)
    lines = []
    for slicer in SLICERS:
        if len(calibrations[slicer]) != len(runs):
            continue
        try:
            lines += slicer_report(trip, slicer, calibrations[slicer], period, spacing, failures, partial)
        except MeasurementError as error:
            if not partial:
                raise
            failures.append(str(error))
    late = [run["late"] for run in runs if run["late"] is not None]
    if late:
        lines.append(f"memory_latest_stop_ps = {max(late) * 1e12:.2f}")
    return "\n".join(lines), failures


def slicer_report(trip, slicer, calibrations, period, spacing, failures, partial=False):
    balanced, table = shifts(trip, slicer, partial)
    values = list(calibrations.values())
    lines = [f"{slicer}_trip_balanced_mv = {balanced * 1e3:.3f}",
             f"{slicer}_trip_calibration_mv = {np.mean(values) * 1e3:.3f}"]
    if len(values) > 1:
        lines.append(f"{slicer}_calibration_spread_mv = {(max(values) - min(values)) * 1e3:.3f}")
    for length in RUNS:
        if ("run", length) not in table:
            failures.append(f"{slicer}: no pair of probes after runs of {length}")
            continue
        row = table[("run", length)]
        lines += [f"{slicer}_shift_ones_{length}_mv = {row['ones'] * 1e3:.3f}",
                  f"{slicer}_shift_zeros_{length}_mv = {row['zeros'] * 1e3:.3f}",
                  f"{slicer}_memory_{length}_mv = {row['memory'] * 1e3:.3f}",
                  f"{slicer}_asymmetry_{length}_mv = {row['asymmetry'] * 1e3:.3f}"]
    if ("long", 0) not in table:
        failures.append(f"{slicer}: no pair of probes after the long runs")
        return lines
    row = table[("long", 0)]
    lines += [f"{slicer}_shift_ones_long_mv = {row['ones'] * 1e3:.3f}",
              f"{slicer}_shift_zeros_long_mv = {row['zeros'] * 1e3:.3f}",
              f"{slicer}_memory_long_mv = {row['memory'] * 1e3:.3f}",
              f"{slicer}_asymmetry_long_mv = {row['asymmetry'] * 1e3:.3f}"]
    delays, recovery = recovery_curve(trip, slicer, balanced)
    for delay, value in zip(delays, recovery):
        lines.append(f"{slicer}_recovery_{int(delay)}_mv = {value * 1e3:.3f}")
    try:
        tau, _, _ = fit_recovery(delays, recovery, period)
    except MeasurementError as error:
        failures.append(f"{slicer}: {error}")
        return lines
    left = 100 * np.exp(-spacing * period / tau)
    lines += [f"{slicer}_tau_ns = {tau * 1e9:.2f}", f"{slicer}_spacing_left_pct = {left:.2f}"]
    if left > LEFT_LIMIT:
        failures.append(f"{slicer}: the spacing leaves {left:.1f}% of a shift, over {LEFT_LIMIT}%")
    if any(("run", length) not in table for length in RUNS):
        return lines
    memory = [table[("run", length)]["memory"] for length in RUNS]
    first, rise, rms = fit_runs(RUNS, memory, tau, period)
    growth, electrical = separate(memory, rise, tau, period)
    lines += [f"{slicer}_memory_first_mv = {first * 1e3:.3f}",
              f"{slicer}_memory_rise_mv = {rise * 1e3:.3f}",
              f"{slicer}_growth_1_to_31_mv = {growth * 1e3:.3f}",
              f"{slicer}_electrical_1_mv = {electrical * 1e3:.3f}",
              f"{slicer}_fit_rms_mv = {rms * 1e3:.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders (both sides, or ones and zeros), each with memory.log and memory.raw")
    parser.add_argument("--partial", action="store_true",
                        help="read runs that stopped up to their stop; their figures are printed and the check fails")
    args = parser.parse_args(argv)
    logs = []
    for folder in map(pathlib.Path, args.runs):
        logs.append(((folder / "memory.log").read_text(errors="replace"), rawfile.read(folder / "memory.raw")))
    text, failures = report(logs, args.partial)
    print(text)
    if failures:
        # the figures stay in the output so that a voided run can be read, but the run fails
        raise MeasurementError("; ".join(failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

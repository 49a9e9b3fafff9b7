"""Thermal memory of a slicer from the memory bench's probe lines: trips after runs of
equal decisions, their shift, and the time constant of the shift."""
import argparse
import pathlib
import re
import sys

import numpy as np
from scipy.optimize import least_squares

PERIOD = 125e-12
RUNS = (1, 4, 16, 31)
SIGNS = (1, -1)
SLICERS = ("l1_0", "l1_1", "error")

# A probe whose output at the read instant is larger than this has left the range where
# the output is a straight line through the trip (checked on the tt trial runs).
LINEAR = 0.12
# Each point's slope must lie within this factor of the median slope, because a probe
# that regenerated too far flattens its pair's slope.
SLOPE_SPREAD = 2.0
# what the sequences' spacing may leave of a shift when the next run starts, in percent
LEFT_LIMIT = 5.0

PROBE = re.compile(r"^memory_probe (run|long|recovery) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


def parse(text):
    """Probe lines of one run: {(kind, length, sign): [(x, f), ...]}, the slicer's name
    and the spacing between sequences in periods."""
    slicer, spacing, ended = None, None, False
    points = {}
    for line in text.splitlines():
        if line.startswith("memory_stopped_early"):
            raise MeasurementError("a stop of the deck missed its time; the run is void")
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            raise MeasurementError(f"the transient stopped: {line.strip()}")
        if line.startswith("memory_slicer "):
            fields = line.split()
            if len(fields) != 2 or fields[1] not in SLICERS:
                raise MeasurementError(f"garbled slicer line: {line!r}")
            slicer = fields[1]
        elif line.startswith("memory_spacing "):
            fields = line.split()
            try:
                spacing = int(float(fields[1]))
            except (IndexError, ValueError):
                raise MeasurementError(f"garbled spacing line: {line!r}") from None
        elif line.startswith("memory_end"):
            ended = True
        elif line.startswith("memory_probe"):
            match = PROBE.match(line)
            if not match:
                raise MeasurementError(f"garbled probe line: {line!r}")
            kind, length, sign, _, x, f = match.groups()
            try:
                length, sign, level, out = int(float(length)), int(float(sign)), float(x), float(f)
            except ValueError:
                raise MeasurementError(f"garbled probe line: {line!r}") from None
            if sign not in SIGNS:
                raise MeasurementError(f"garbled probe line: {line!r}")
            if not (np.isfinite(level) and np.isfinite(out)):
                raise MeasurementError(f"probe with no value: {line!r}")
            points.setdefault((kind, length, sign), []).append((level, out))
    if slicer is None:
        raise MeasurementError("no slicer line in the log")
    if spacing is None:
        raise MeasurementError("no spacing line in the log")
    if not ended:
        raise MeasurementError("the log stops before the deck's end")
    return slicer, spacing, points


def pair_slope(probes):
    if len(probes) != 2:
        raise MeasurementError(f"a point needs two probes, it has {len(probes)}")
    (x1, f1), (x2, f2) = probes
    if x1 == x2:
        raise MeasurementError("both probes of a point sit at the same level")
    slope = (f2 - f1) / (x2 - x1)
    if not slope > 0:
        raise MeasurementError("the output falls with the input level; the probes are garbled")
    return slope


def trip_of(probes, slope):
    """Trip from the probe nearest its crossing along the given slope."""
    x, f = min(probes, key=lambda probe: abs(probe[1]))
    if abs(f) > LINEAR:
        raise MeasurementError(f"the nearest probe reads {f * 1e3:.1f} mV, outside the linear range")
    return x - f / slope


def trips(points):
    """Trip point of every probed state, in volts at the summer input."""
    pairs = {key: value for key, value in points.items() if key[0] != "recovery"}
    for length in RUNS:
        for sign in SIGNS:
            if ("run", length, sign) not in pairs:
                raise MeasurementError(f"no probes after a run of {length} ({'ones' if sign > 0 else 'zeros'})")
    for sign in SIGNS:
        if ("long", 0, sign) not in pairs:
            raise MeasurementError("no probes after the long run")
    slopes = {key: pair_slope(value) for key, value in pairs.items()}
    median = float(np.median(list(slopes.values())))
    for key, slope in slopes.items():
        if not median / SLOPE_SPREAD <= slope <= median * SLOPE_SPREAD:
            raise MeasurementError(f"slope of {key} is {slope / median:.2f} of the median; a probe left the linear range")
    result = {key: trip_of(pairs[key], slopes[key]) for key in pairs}
    for key, probes in points.items():
        if key[0] == "recovery":
            result[key] = trip_of(probes, median)
    return result, median


def shifts(trip):
    """Shift of the trip after each run, positive where it favours the held decision.

    The balanced trip is the mean of the two trips after a single decision, because a
    probe within alternating data always follows one decision or the other."""
    balanced = (trip[("run", 1, 1)] + trip[("run", 1, -1)]) / 2
    table = {}
    for kind, lengths in (("run", RUNS), ("long", (0,))):
        for length in lengths:
            ones = balanced - trip[(kind, length, 1)]
            zeros = trip[(kind, length, -1)] - balanced
            table[(kind, length)] = {"ones": ones, "zeros": zeros,
                                     "memory": (ones + zeros) / 2, "asymmetry": (zeros - ones) / 2}
    return balanced, table


def recovery_curve(trip, balanced):
    """Shift left after the long run against the periods of alternating data since its
    end, positive where it still favours the run's decision."""
    keys = sorted(key for key in trip if key[0] == "recovery")
    signs = {key[2] for key in keys}
    if len(signs) != 1:
        raise MeasurementError(f"the recovery must follow one run, it follows {len(signs)}")
    if len(keys) < 3:
        raise MeasurementError(f"the recovery has {len(keys)} delays, at least 3 are needed")
    delays = np.array([key[1] for key in keys], dtype=float)
    values = np.array([-key[2] * (trip[key] - balanced) for key in keys])
    return delays, values


def fit_recovery(delays, memory, period=PERIOD):
    """memory = rest + amplitude exp(-delay period / tau); returns (tau, amplitude, rest)."""
    if len(delays) != len(memory) or len(delays) < 3:
        raise MeasurementError("the recovery fit needs at least three delays")
    time = np.asarray(delays) * period

    def residual(parameters):
        amplitude, rest, log_tau = parameters
        return rest + amplitude * np.exp(-time / np.exp(log_tau)) - memory

    start = [memory[0] - memory[-1], memory[-1], np.log(max(time[-1] / 3, period))]
    result = least_squares(residual, start)
    amplitude, rest, log_tau = result.x
    tau = float(np.exp(log_tau))
    if not result.success or not period / 10 < tau < 100 * time[-1]:
        raise MeasurementError("the recovery fit finds no time constant")
    return tau, float(amplitude), float(rest)


def fit_joint(lengths, memory, delays, recovery, period=PERIOD):
    """One time constant for the rise with run length and the fall after the long run:
    memory(N) = first + rise (1 - exp(-(N - 1) period / tau)) and
    recovery(D) = rest + amplitude exp(-D period / tau)."""
    lengths, memory = np.asarray(lengths, dtype=float), np.asarray(memory)
    delays, recovery = np.asarray(delays, dtype=float), np.asarray(recovery)
    if len(lengths) < 3:
        raise MeasurementError("the run-length fit needs at least three lengths")
    tau0, amplitude0, rest0 = fit_recovery(delays, recovery, period)

    def residual(parameters):
        first, rise, amplitude, rest, log_tau = parameters
        tau = np.exp(log_tau)
        runs = first + rise * (1 - np.exp(-(lengths - 1) * period / tau)) - memory
        falls = rest + amplitude * np.exp(-delays * period / tau) - recovery
        return np.concatenate((runs, falls))

    start = [memory[0], memory[-1] - memory[0], amplitude0, rest0, np.log(tau0)]
    result = least_squares(residual, start)
    first, rise, amplitude, rest, log_tau = result.x
    tau = float(np.exp(log_tau))
    if not result.success or not period / 10 < tau < 1e-6:
        raise MeasurementError("the joint fit finds no time constant")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return tau, float(first), float(rise), rms


def report(text):
    slicer, spacing, points = parse(text)
    trip, slope = trips(points)
    balanced, table = shifts(trip)
    lines = [f"slicer = {slicer}",
             f"trip_balanced_mv = {balanced * 1e3:.3f}",
             f"read_gain = {slope:.2f}"]
    for length in RUNS:
        row = table[("run", length)]
        lines += [f"shift_ones_{length}_mv = {row['ones'] * 1e3:.3f}",
                  f"shift_zeros_{length}_mv = {row['zeros'] * 1e3:.3f}",
                  f"memory_{length}_mv = {row['memory'] * 1e3:.3f}",
                  f"asymmetry_{length}_mv = {row['asymmetry'] * 1e3:.3f}"]
    row = table[("long", 0)]
    lines += [f"shift_ones_long_mv = {row['ones'] * 1e3:.3f}",
              f"shift_zeros_long_mv = {row['zeros'] * 1e3:.3f}",
              f"memory_long_mv = {row['memory'] * 1e3:.3f}",
              f"asymmetry_long_mv = {row['asymmetry'] * 1e3:.3f}"]
    delays, recovery = recovery_curve(trip, balanced)
    for delay, value in zip(delays, recovery):
        lines.append(f"recovery_{int(delay)}_mv = {value * 1e3:.3f}")
    tau_recovery, _, _ = fit_recovery(delays, recovery)
    memory = [table[("run", length)]["memory"] for length in RUNS]
    tau, _, _, rms = fit_joint(RUNS, memory, delays, recovery)
    left = 100 * np.exp(-spacing * PERIOD / tau_recovery)
    lines += [f"tau_recovery_ns = {tau_recovery * 1e9:.2f}",
              f"tau_ns = {tau * 1e9:.2f}",
              f"fit_rms_mv = {rms * 1e3:.3f}",
              f"spacing_left_pct = {left:.2f}"]
    if left > LEFT_LIMIT:
        raise MeasurementError(f"the sequences' spacing leaves {left:.1f}% of a shift, over {LEFT_LIMIT}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice log of the memory deck")
    args = parser.parse_args(argv)
    print(report(pathlib.Path(args.log).read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

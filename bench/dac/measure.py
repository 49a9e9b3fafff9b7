"""Measurements for the DAC, bias and level-shifter benches."""
import math
import pathlib

import numpy

ZERO_CELSIUS = 273.15


def _finite_array(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D sequence")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def linearity(codes, currents):
    """DNL and INL in LSB of a DAC transfer, with the LSB taken from the end points.

    codes must be every integer from 0 to the top code exactly once (any order);
    currents is the output magnitude at each code and must rise from the first
    code to the last, because a falling end-point line means a swapped output.
    """
    codes = numpy.asarray(codes)
    currents = _finite_array(currents, "currents")
    if codes.shape != currents.shape:
        raise ValueError("codes and currents differ in length")
    if codes.size < 3:
        raise ValueError("need at least three codes")
    order = numpy.argsort(codes)
    codes = codes[order]
    currents = currents[order]
    if not numpy.array_equal(codes, numpy.arange(codes.size)):
        raise ValueError("codes must cover 0 to the top code exactly once")

    top = codes.size - 1
    lsb = (currents[-1] - currents[0]) / top
    if not lsb > 0:
        raise ValueError("end points do not rise: output swapped or dead")

    dnl = numpy.diff(currents) / lsb - 1.0
    inl = (currents - (currents[0] + codes * lsb)) / lsb
    return {
        "lsb": float(lsb),
        "full_scale": float(currents[-1] - currents[0]),
        "offset": float(currents[0]),
        "dnl": dnl,
        "inl": inl,
        "dnl_worst": float(dnl[numpy.argmax(numpy.abs(dnl))]),
        "inl_worst": float(inl[numpy.argmax(numpy.abs(inl))]),
    }


def ptat_fit(temps_celsius, currents, reference_celsius=25.0):
    """Straight-line fit of a reference current against temperature.

    Returns the slope (A/K), the current at the reference temperature, the
    temperature in kelvin at which the line reaches zero (0 K for an ideal PTAT
    source) and the slope relative to the current at the reference temperature.
    """
    temps = _finite_array(temps_celsius, "temperatures")
    currents = _finite_array(currents, "currents")
    if temps.shape != currents.shape:
        raise ValueError("temperatures and currents differ in length")
    if temps.size < 3:
        raise ValueError("need at least three temperatures")
    if numpy.ptp(temps) < 20.0:
        raise ValueError("temperature span under 20 K is too short for a slope")

    slope, intercept = numpy.polyfit(temps, currents, 1)
    at_reference = slope * reference_celsius + intercept
    if not at_reference > 0:
        raise ValueError("current at the reference temperature is not positive")
    zero_kelvin = -intercept / slope + ZERO_CELSIUS if slope != 0 else math.inf
    residual = currents - (slope * temps + intercept)
    return {
        "slope": float(slope),
        "at_reference": float(at_reference),
        "zero_kelvin": float(zero_kelvin),
        "relative_slope": float(slope / at_reference),
        "worst_residual": float(residual[numpy.argmax(numpy.abs(residual))]),
    }


def settling_time(time, signal, t_step, final, tolerance):
    """Time from t_step until signal last leaves final +- tolerance.

    Raises if the trace ends outside the band or holds too little after it,
    because then the settling time is unknown rather than short.
    """
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal")
    if time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    after = time >= t_step
    if after.sum() < 2:
        raise ValueError("no samples after the step")
    outside = after & (numpy.abs(signal - final) > tolerance)
    if not outside.any():
        return 0.0
    last = numpy.nonzero(outside)[0][-1]
    if last >= time.size - 1:
        raise ValueError("signal still outside the band at the end of the trace")
    settled_for = time[-1] - time[last + 1]
    if settled_for < 0.2 * (time[last + 1] - t_step):
        raise ValueError("trace ends too soon after settling to trust it")
    return float(time[last + 1] - t_step)


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` at which signal crosses level in the given direction."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal")
    if time.shape != signal.shape:
        raise ValueError("time and signal differ in length")
    above = signal > level
    if rising:
        edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[edges], time[edges + 1]
    y0, y1 = signal[edges], signal[edges + 1]
    times = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
    times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level} after {after}")
    return float(times[0])


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file: the scale, then `count` vectors."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: the simulation wrote no data")
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[0] == 0 or table.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns, found {table.shape[1]}")
    scale = table[:, 0]
    return scale, [table[:, 2 * index + 1] for index in range(count)]


def read_prints(log, names):
    """Values of `print` lines (name = value) in an ngspice log, in order of appearance."""
    values = {name: [] for name in names}
    for line in log.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name in values:
            values[name].append(float(value.split()[0]))
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return values

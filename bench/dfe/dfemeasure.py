"""Waveform measurements of the DFE block benches."""
import numpy as np


class MeasurementError(RuntimeError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != signal.shape:
        raise MeasurementError("waveform too short or shapes differ")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("waveform has non-finite values or time does not increase")
    return time, signal


def crossings(time, signal, level=0.0, direction=0):
    """Times where signal crosses level; direction +1 rising, -1 falling, 0 both."""
    time, signal = _checked(time, signal)
    shifted = signal - level
    rising = (shifted[:-1] < 0) & (shifted[1:] >= 0)
    falling = (shifted[:-1] > 0) & (shifted[1:] <= 0)
    if direction > 0:
        mask = rising
    elif direction < 0:
        mask = falling
    else:
        mask = rising | falling
    index = np.nonzero(mask)[0]
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays_after(events, responses, window):
    """For each event, the delay to the first response within window after it.

    Events without a response in the window raise, because a missing edge is a
    failed latch and must not be averaged away.
    """
    events = np.asarray(events, dtype=float)
    responses = np.sort(np.asarray(responses, dtype=float))
    if events.size == 0:
        raise MeasurementError("no events to measure from")
    result = []
    for event in events:
        later = responses[(responses > event) & (responses <= event + window)]
        if later.size == 0:
            raise MeasurementError(f"no response within {window:.3g} s of the event at {event:.4g} s")
        result.append(later[0] - event)
    return np.array(result)


def settling_time(time, signal, start, fraction=0.95, step=None):
    """Time from start until signal stays within (1 - fraction) of its step of its final value.

    The final value is the end of the record. The step runs from the value at start
    unless given, which lets a step that began before start be judged whole.
    """
    time, signal = _checked(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("settling start outside the waveform")
    initial = np.interp(start, time, signal)
    final = signal[-1]
    if step is None:
        step = final - initial
    if abs(step) < 1e-6:
        raise MeasurementError("no step to settle")
    after = time >= start
    error = np.abs(signal[after] - final) / abs(step)
    outside = np.nonzero(error > 1 - fraction)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[after]
    if last + 1 >= times.size:
        raise MeasurementError("signal has not settled by the end of the record")
    # interpolate the last exit from the band
    band = 1 - fraction
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    exit_time = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    # a signal that only enters the band in the last few samples has not been seen to stay there
    if times[-1] - exit_time < 0.02 * (times[-1] - start):
        raise MeasurementError("signal has not settled by the end of the record")
    return exit_time - start


def switching_edges(time, current, threshold):
    """Times where a tap pair's differential output current changes sign of (current - threshold)."""
    return crossings(time, current, level=threshold, direction=0)


def delay_in_ui(edge_time, bit_time, ui):
    """Delay of an edge after its bit's sampling instant, in UI."""
    if ui <= 0:
        raise MeasurementError("UI must be positive")
    return (edge_time - bit_time) / ui


def ones_fraction(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("no decisions")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("decisions must be 0 or 1")
    return float(bits.mean())


def threshold_from_sweep(levels, ones):
    """Input level where the ones fraction crosses one half, by interpolation on a monotonic sweep."""
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=float)
    if levels.size < 2 or levels.shape != ones.shape:
        raise MeasurementError("sweep too short or shapes differ")
    order = np.argsort(levels)
    levels, ones = levels[order], ones[order]
    above = np.nonzero(ones >= 0.5)[0]
    if above.size == 0 or above[0] == 0 and ones[0] >= 0.5:
        raise MeasurementError("switching threshold outside the swept range")
    upper = above[0]
    lower = upper - 1
    if ones[lower] >= 0.5:
        raise MeasurementError("ones fraction is not monotonic across the threshold")
    span = ones[upper] - ones[lower]
    return levels[lower] + (0.5 - ones[lower]) / span * (levels[upper] - levels[lower])


def worst(values, largest=True):
    """Largest (or smallest) of a dict of named values, with its name."""
    if not values:
        raise MeasurementError("nothing to compare")
    pick = max if largest else min
    name = pick(values, key=values.get)
    return name, values[name]


def preamp_zero(raw):
    """Summer output at which the error preamplifier balances in a DC sweep."""
    difference = raw["v(xerr.pp)"] - raw["v(xerr.pn)"]
    zeros = crossings(raw["v(vd)"], difference, direction=+1)
    if zeros.size != 1:
        raise MeasurementError("error preamplifier has no single balance point")
    # refer the input sweep to the summer output through the summer's own curve
    return np.interp(zeros[0], raw["v(vd)"], raw["v(s0p)"] - raw["v(s0n)"])

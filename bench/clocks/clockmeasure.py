"""Clock and demultiplexer measurements on sampled waveforms."""
import numpy as np


class MeasurementError(RuntimeError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def crossings(time, value, level=0.0, start=None):
    """Times where value crosses level, interpolated, with +1 for rising and -1 for falling."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    if start is not None:
        keep = times >= start
        times, directions = times[keep], directions[keep]
    return times, directions


def duty_cycle(time, value, start=None, level=0.0):
    """Mean high fraction of a differential clock over its whole periods after start."""
    times, directions = crossings(time, value, level, start)
    rising = times[directions > 0]
    if rising.size < 3:
        raise MeasurementError("fewer than three rising crossings: no clock")
    first, last = rising[0], rising[-1]
    inside = (times > first) & (times < last)
    falling = times[inside & (directions < 0)]
    if falling.size != rising.size - 1:
        raise MeasurementError("rising and falling crossings do not alternate")
    high = np.sum(falling - rising[:-1])
    return high / (last - first)


def period(time, value, start=None, level=0.0):
    """Mean period between rising crossings after start."""
    times, directions = crossings(time, value, level, start)
    rising = times[directions > 0]
    if rising.size < 3:
        raise MeasurementError("fewer than three rising crossings: no clock")
    return (rising[-1] - rising[0]) / (rising.size - 1)


def edge_times(time, value, start=None, low_fraction=0.2, high_fraction=0.8):
    """Worst (longest) 20-80% rise and fall times over full swings after start.

    Levels come from the settled low and high of the window (5th and 95th percentiles),
    so an edge counts only when it passes both thresholds.
    """
    time, value = _checked(time, value)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
        if time.size < 2:
            raise MeasurementError("no points after start")
    low, high = np.percentile(value, [5, 95])
    swing = high - low
    if swing <= 0:
        raise MeasurementError("flat waveform")
    lower = low + low_fraction * swing
    upper = low + high_fraction * swing
    low_times, low_dirs = crossings(time, value, lower)
    high_times, high_dirs = crossings(time, value, upper)
    rises, falls = [], []
    for when, direction in zip(low_times, low_dirs):
        if direction > 0:
            after = high_times[(high_times > when) & (high_dirs > 0)]
            if after.size:
                between = low_times[(low_times > when) & (low_times < after[0])]
                if between.size == 0:
                    rises.append(after[0] - when)
    for when, direction in zip(high_times, high_dirs):
        if direction < 0:
            after = low_times[(low_times > when) & (low_dirs < 0)]
            if after.size:
                between = high_times[(high_times > when) & (high_times < after[0])]
                if between.size == 0:
                    falls.append(after[0] - when)
    if not rises or not falls:
        raise MeasurementError("no complete rising or falling edge")
    return max(rises), max(falls), swing


def margins(data_times, clock_times):
    """Worst setup and hold: time from the last data crossing to each clock edge, and from
    the edge to the next data crossing. Edges without data crossings on both sides are skipped."""
    data_times = np.sort(np.asarray(data_times, dtype=float))
    clock_times = np.asarray(clock_times, dtype=float)
    if data_times.size < 2 or clock_times.size < 1:
        raise MeasurementError("not enough data crossings or clock edges")
    setups, holds = [], []
    for edge in clock_times:
        before = data_times[data_times <= edge]
        after = data_times[data_times > edge]
        if before.size and after.size:
            setups.append(edge - before[-1])
            holds.append(after[0] - edge)
    if not setups:
        raise MeasurementError("no clock edge lies between two data crossings")
    return min(setups), min(holds)


def sample(time, value, at):
    """Signs (1 for positive, 0 for negative) of a differential signal at the given times.

    A sample closer to zero than 20 mV is ambiguous and raises."""
    time, value = _checked(time, value)
    at = np.asarray(at, dtype=float)
    if at.size == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError("sample times outside the waveform")
    levels = np.interp(at, time, value)
    if np.any(np.abs(levels) < 0.02):
        raise MeasurementError("a sample lies within 20 mV of zero")
    return (levels > 0).astype(int)


def align(received, sent):
    """Offset into sent at which received matches exactly; raises if none does or if two do."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size < 16:
        raise MeasurementError("fewer than 16 bits received")
    found = [offset for offset in range(sent.size - received.size + 1)
             if np.array_equal(sent[offset:offset + received.size], received)]
    if not found:
        raise MeasurementError("received bits match the sent stream at no offset")
    if len(found) > 1:
        raise MeasurementError("received bits match at more than one offset")
    return found[0]


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)

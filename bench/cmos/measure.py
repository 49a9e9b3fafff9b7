"""Edge, word and slot measurements for the CMOS back end bench."""
import numpy as np


class MeasureError(RuntimeError):
    pass


def crossings(time, value, threshold, rising):
    """Times where value crosses threshold in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise MeasureError("waveform missing or garbled")
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (threshold - value[index]) / slope


def logic_at(time, value, instants, supply):
    """Logic levels at the given instants; a level between 30% and 70% of supply is an error."""
    level = np.interp(instants, time, value)
    if np.any((level > 0.3 * supply) & (level < 0.7 * supply)):
        raise MeasureError("output not settled at a sampling instant")
    return (level > 0.5 * supply).astype(int)


def duty_cycle(time, value, threshold, start):
    """Mean high fraction over whole periods after start."""
    rise = crossings(time, value, threshold, True)
    fall = crossings(time, value, threshold, False)
    rise = rise[rise > start]
    if rise.size < 3:
        raise MeasureError("too few clock periods")
    highs = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise MeasureError("clock not a clean square wave")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


def launch_delays(edges, output_edges, window):
    """Delays from each clock edge to every output edge within window after it.

    Returns (minimum, maximum); raises if no output moved.
    """
    delays = []
    for edge in edges:
        for times in output_edges:
            inside = times[(times > edge) & (times < edge + window)]
            delays.extend(inside - edge)
    if not delays:
        raise MeasureError("no output edge follows the clock")
    return float(np.min(delays)), float(np.max(delays))


def edge_phase(reference_rise, reference_fall, edges):
    """For each edge, the nearest reference edge on either side.

    Returns ('rise' or 'fall', signed delays, positive when the edge comes after it).
    """
    reference_rise = np.asarray(reference_rise, dtype=float)
    reference_fall = np.asarray(reference_fall, dtype=float)
    if reference_rise.size == 0 or reference_fall.size == 0 or len(edges) == 0:
        raise MeasureError("no edge to compare")
    kinds = set()
    delays = []
    for edge in edges:
        to_rise = edge - reference_rise[np.argmin(np.abs(edge - reference_rise))]
        to_fall = edge - reference_fall[np.argmin(np.abs(edge - reference_fall))]
        if abs(to_rise) < abs(to_fall):
            kinds.add("rise")
            delays.append(to_rise)
        else:
            kinds.add("fall")
            delays.append(to_fall)
    if len(kinds) != 1:
        raise MeasureError("edges follow both reference edges")
    return kinds.pop(), np.array(delays)


def stream_offsets(received, sent):
    """Every offset k with received[i] == sent[k + i] for all i."""
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0 or received.size > sent.size:
        raise MeasureError("no bits to align")
    span = received.size
    return [k for k in range(sent.size - span + 1) if np.array_equal(sent[k:k + span], received)]


def slot_offsets(samples, stream, indices, lags):
    """Lags L for which samples[n] == stream[indices[n] - L] for every word n."""
    samples = np.asarray(samples, dtype=int)
    indices = np.asarray(indices, dtype=int)
    if samples.size == 0 or samples.size != indices.size:
        raise MeasureError("no words to compare")
    found = []
    for lag in lags:
        position = indices - lag
        if position.min() < 0 or position.max() >= len(stream):
            continue
        if np.array_equal(np.asarray(stream)[position], samples):
            found.append(lag)
    return found


def capture_margins(edges, changes):
    """Setup and hold of a signal at its sampling edges.

    Setup is the time from the last change before an edge to the edge, hold the time from
    the edge to the next change. Edges without a change on both sides are left out.
    Returns (smallest setup, smallest hold).
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    changes = np.sort(np.asarray(changes, dtype=float))
    if edges.size == 0 or changes.size == 0:
        raise MeasureError("no sampling edge or no data change")
    inside = edges[(edges > changes[0]) & (edges < changes[-1])]
    if inside.size == 0:
        raise MeasureError("no sampling edge between two data changes")
    after = np.searchsorted(changes, inside, side="right")
    setup = inside - changes[after - 1]
    hold = changes[after] - inside
    return float(setup.min()), float(hold.min())


def latch_windows(en_rise, en_fall, enb_fall, enb_rise, start):
    """Windows of a latch whose clocked inverter conducts while en is high or enb is low.

    Each window opens at the earlier of an en rise and the enb fall beside it (within
    0.3 ns) and closes at the later of the following en fall and enb rise. Windows that
    open after start and close inside the record are returned as (opens, closes).
    """
    en_rise, en_fall, enb_fall, enb_rise = (np.sort(np.asarray(x, dtype=float))
                                            for x in (en_rise, en_fall, enb_fall, enb_rise))
    opens, closes = [], []
    for rise in en_rise[en_rise > start]:
        partner = enb_fall[np.abs(enb_fall - rise) < 0.3e-9]
        if partner.size != 1:
            raise MeasureError("enable edges do not pair up")
        first = min(rise, partner[0])
        fall, back = en_fall[en_fall > rise], enb_rise[enb_rise > partner[0]]
        if fall.size == 0 or back.size == 0:
            continue
        opens.append(first)
        closes.append(max(fall[0], back[0]))
    if not opens:
        raise MeasureError("no word latch window")
    return np.array(opens), np.array(closes)


def window_margins(shift_edges, opens, closes):
    """Word latch windows against the shift clock.

    A window runs from opens[i] to closes[i]. For each, the time from the last shift edge
    before it opens, and the time from its close to the next shift edge.
    Returns (smallest time after the edge, smallest time ahead of the next one).
    """
    shift_edges = np.sort(np.asarray(shift_edges, dtype=float))
    opens = np.asarray(opens, dtype=float)
    closes = np.asarray(closes, dtype=float)
    if opens.size == 0 or opens.size != closes.size or np.any(closes <= opens):
        raise MeasureError("no windows, or windows that do not pair up")
    after, ahead = [], []
    for start, end in zip(opens, closes):
        before = shift_edges[shift_edges <= start]
        later = shift_edges[shift_edges > before[-1] + 1e-15] if before.size else np.array([])
        if before.size == 0 or later.size == 0:
            raise MeasureError("a window without shift edges on both sides")
        after.append(start - before[-1])
        ahead.append(later[0] - end)
    return float(min(after)), float(min(ahead))


def saved_waves(name, nodes, voltages):
    """Waveforms of a device's terminal nodes other than ground, each saved and finite."""
    waves = {}
    for node in nodes:
        if node == "0":
            continue
        if node not in voltages:
            raise MeasureError(f"{name}: node {node} not saved")
        wave = np.asarray(voltages[node], dtype=float)
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name}: node {node} missing or garbled")
        waves[node] = wave
    return waves


def terminal_stress(devices, voltages):
    """Largest voltage between any two terminals of any device.

    devices maps a device name to its terminal nodes, voltages a node to its waveform
    (node 0 is ground). Returns (volts, device name).
    """
    if not devices:
        raise MeasureError("no devices to check")
    worst, where = -1.0, None
    for name, nodes in devices.items():
        waves = list(saved_waves(name, nodes, voltages).values())
        if "0" in nodes:
            waves.append(np.zeros_like(waves[0]))
        stack = np.array(waves)
        spread = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if spread > worst:
            worst, where = spread, name
    return worst, where


def junction_forward(devices, voltages):
    """Most forward-biased drain or source junction of any device.

    devices maps a device name to ([drain, gate, source, body], "nmos" or "pmos").
    Returns (volts, device name), negative when a junction is forward-biased.
    """
    if not devices:
        raise MeasureError("no devices to check")
    worst, where = np.inf, None
    for name, (nodes, kind) in devices.items():
        if kind not in ("nmos", "pmos"):
            raise MeasureError(f"{name}: unknown device kind {kind}")
        waves = saved_waves(name, nodes, voltages)
        size = next(iter(waves.values())).size
        level = {node: waves.get(node, np.zeros(size)) for node in nodes}
        drain, _, source, body = nodes
        for terminal in (drain, source):
            bias = level[terminal] - level[body] if kind == "nmos" else level[body] - level[terminal]
            if float(bias.min()) < worst:
                worst, where = float(bias.min()), name
    return worst, where

"""Measurements of the lane bench: bit compare, eye, energy and the error-path checks."""
import re

import numpy as np

from transmitter import prbs7  # noqa: F401  (the lane's pattern)

UI = 62.5e-12
BITS_PER_CYCLE = 8          # one 2 GHz cycle carries four bits of each phase
WORD_CYCLES = 8             # a 250 MHz word is eight 2 GHz cycles


class MeasurementError(RuntimeError):
    pass


# behavioural elements

ALLOWED_IN_IP = re.compile(r"^\s*(x|\.subckt|\.ends|\.param|\+|\*|$)", re.IGNORECASE)


def behavioural_lines(text):
    """Element lines inside subcircuits that are not kit-device instances.

    Every device of the IP is a subcircuit instance of the kit (x...), so any other
    element inside a .subckt (R, C, L, B, E, F, G, H, S, W, T, A, D, Q, M, V, I)
    is an ideal or behavioural stand-in.
    """
    found = []
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            inside = stripped.split()[1]
            continue
        if lower.startswith(".ends"):
            inside = None
            continue
        if inside is None:
            continue
        if stripped.startswith("*") or not stripped:
            continue
        if lower.startswith((".include", ".lib", ".model", ".control", ".tran", ".ac")):
            found.append((number, inside, stripped))
            continue
        if not ALLOWED_IN_IP.match(stripped):
            found.append((number, inside, stripped))
    return found


# bit streams

def interleave(streams, phase1_lead=False):
    """Rebuild the line order from the eight 2 Gb/s streams.

    streams[4 * phase + position] holds one bit a 2 GHz cycle, all streams from the
    same cycles. Within a cycle the line order is phase 0 position 0, phase 1
    position 0, phase 0 position 1, and so on, so bit 8n + 2i + p of the line is
    stream 4p + i of cycle n. With phase1_lead the phase-1 bit of each pair comes
    first instead, which is the order a slip of one UI between the phases gives.
    """
    streams = [np.asarray(stream, dtype=np.int8) for stream in streams]
    if len(streams) != 8:
        raise MeasurementError(f"expected 8 streams, got {len(streams)}")
    cycles = min(len(stream) for stream in streams)
    if cycles == 0:
        raise MeasurementError("a stream is empty")
    line = np.empty(cycles * BITS_PER_CYCLE, dtype=np.int8)
    for phase in range(2):
        slot = (1 - phase) if phase1_lead else phase
        for position in range(4):
            line[2 * position + slot::BITS_PER_CYCLE] = streams[4 * phase + position][:cycles]
    return line


def expected_stream(period, offset, stream, cycles):
    """Sent bits of one 2 Gb/s stream at the given cycles, for a line aligned at offset.

    Cycle 0 is the first cycle of the aligned line; earlier cycles are negative. Bit
    8n + 2i + p of the line is stream 4p + i of cycle n, as interleave builds it.
    """
    period = np.asarray(period, dtype=np.int8)
    if not 0 <= stream < 8:
        raise MeasurementError(f"no stream {stream}")
    phase, position = divmod(stream, 4)
    index = BITS_PER_CYCLE * np.asarray(cycles) + 2 * position + phase
    return period[(index + offset) % period.size]


def deserialiser_errors(words, period, offset, first_cycle, cycles):
    """Disagreements of the deserialised words with the sent bits, at one latency for all.

    words maps a stream to its bits in capture order (q0 of each word first). The
    latency is found on the first stream over cycles first_cycle .. cycles - 1 of the
    aligned line and held for the others, so a slip between deserialisers counts as
    errors. Returns (errors, bits compared).
    """
    streams = sorted(words)
    if not streams:
        raise MeasurementError("no deserialised words")
    span = np.arange(first_cycle, cycles)
    reference = streams[0]
    shift, _ = best_shift(words[reference], expected_stream(period, offset, reference, span))
    errors = compared = 0
    for stream in streams:
        received = np.asarray(words[stream], dtype=np.int8)
        if received.size != len(words[reference]):
            raise MeasurementError("the deserialisers delivered different word counts")
        expected = expected_stream(period, offset, stream, span[shift:shift + received.size])
        errors += int(np.count_nonzero(received != expected))
        compared += received.size
    return errors, compared


def word_from_streams(streams, word):
    """rx_data[63:0] of one word: bit 8j + 2i + p is cycle j of stream 4p + i."""
    data = np.empty(64, dtype=np.int8)
    for phase in range(2):
        for position in range(4):
            for cycle in range(WORD_CYCLES):
                data[8 * cycle + 2 * position + phase] = streams[4 * phase + position][
                    word * WORD_CYCLES + cycle]
    return data


def align(received, sent_period):
    """Latency (in bits, modulo the pattern period) and bit errors of the best match.

    received is compared with the periodic pattern sent_period at every offset; the
    offset with fewest errors is the lane's latency. Returns (offset, errors).
    """
    received = np.asarray(received, dtype=np.int8)
    period = np.asarray(sent_period, dtype=np.int8)
    if received.size == 0 or period.size == 0:
        raise MeasurementError("nothing to compare")
    if not np.all((received == 0) | (received == 1)):
        raise MeasurementError("received bits must be 0 or 1")
    best = None
    indices = np.arange(received.size)
    for offset in range(period.size):
        errors = int(np.count_nonzero(received != period[(indices + offset) % period.size]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def best_shift(part, whole):
    """Shift of part within whole with the fewest disagreements: (shift, disagreements)."""
    part = np.asarray(part, dtype=np.int8)
    whole = np.asarray(whole, dtype=np.int8)
    if part.size == 0 or part.size > whole.size:
        raise MeasurementError("part must be non-empty and no longer than whole")
    best = None
    for shift in range(whole.size - part.size + 1):
        count = int(np.count_nonzero(whole[shift:shift + part.size] != part))
        if best is None or count < best[1]:
            best = (shift, count)
    return best


# waveforms

def crossings(time, signal, rising=True, level=0.0):
    """Times where signal crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.size < 2 or time.size != signal.size:
        raise MeasurementError("waveform too short or shapes differ")
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_margins(time, data, clock, start, stop):
    """Setup and hold of a latch pair that captures on both clock edges, in seconds.

    Every data transition in [start, stop] is timed against the clock edges on either side
    of it: setup is the least time to the next edge, hold the least time from the one
    before. A transition with no edge on one side fails, so a run that misses a capture
    cannot read as a wide margin.
    """
    edges = np.sort(np.concatenate([crossings(time, clock, rising=edge) for edge in (True, False)]))
    changes = np.sort(np.concatenate([crossings(time, data, rising=edge) for edge in (True, False)]))
    changes = changes[(changes > start) & (changes < stop)]
    if changes.size == 0:
        raise MeasurementError("no data transition in the window")
    after = np.searchsorted(edges, changes)
    if after[0] == 0 or after[-1] == edges.size:
        raise MeasurementError("a data transition has no clock edge on one side")
    setup = float(np.min(edges[after] - changes))
    hold = float(np.min(changes - edges[after - 1]))
    return setup, hold


def sample(time, signal, instants):
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the waveform")
    return np.interp(instants, time, signal)


def bits_at(time, signal, instants):
    return (sample(time, signal, instants) > 0).astype(np.int8)


def eye(time, signal, instants, labels, ui=UI, step=0.5e-12):
    """Inner eye of a differential waveform at its sampling instants.

    Height is the smallest one-sample less the largest zero-sample at the instants
    themselves. Width is the span of offsets around them, in UI, over which that
    opening stays positive. Returns (height in V, width in UI).
    """
    labels = np.asarray(labels, dtype=np.int8)
    instants = np.asarray(instants, dtype=float)
    if labels.size != instants.size:
        raise MeasurementError("one label per sampling instant is needed")
    if not (np.any(labels == 1) and np.any(labels == 0)):
        raise MeasurementError("the eye needs both ones and zeros")

    def opening(offset):
        values = sample(time, signal, instants + offset)
        return values[labels == 1].min() - values[labels == 0].max()

    height = opening(0.0)
    if height <= 0:
        return height, 0.0
    limit = int(round(0.5 * ui / step))
    right = 0
    while right < limit and opening((right + 1) * step) > 0:
        right += 1
    left = 0
    while left < limit and opening(-(left + 1) * step) > 0:
        left += 1
    return height, (left + right) * step / ui


def mean_over(time, signal, start, stop):
    """Time average of a waveform between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("averaging window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def energy_pj(power_w, bit_rate):
    if power_w <= 0 or bit_rate <= 0:
        raise MeasurementError("power and bit rate must be positive")
    return power_w / bit_rate * 1e12


def slot_matches(error_bits, phase0_words):
    """Phase-0 slots of rx_data with which every rx_err sample agrees.

    error_bits[w] is rx_err of word w and phase0_words[w] the 32 phase-0 bits of
    that word in line order. Returns the list of slots that agree in every word.
    """
    error_bits = np.asarray(error_bits, dtype=np.int8)
    words = np.asarray(phase0_words, dtype=np.int8)
    if words.ndim != 2 or words.shape[1] != 32 or words.shape[0] != error_bits.size:
        raise MeasurementError("need 32 phase-0 bits for each rx_err sample")
    if error_bits.size == 0:
        raise MeasurementError("no rx_err samples")
    agree = np.all(words == error_bits[:, None], axis=0)
    return [int(slot) for slot in np.nonzero(agree)[0]]

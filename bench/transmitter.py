"""Bench transmitter: PRBS generators and the ngspice sources that drive the channel.

The transmitter is 50 ohm a side with 200 fF pads. Each side's EMF moves +-400 mV about
the receiver's centre tap `vct`, so the pair gives 800 mVppd into a matched 100 ohm load
and carries no common-mode current. Edges are linear ramps of 15 ps from 0 to 100%
(12 ps from 10 to 90%), centred on the bit boundary, so the 50% crossing falls exactly
on start + k * ui. The difference is zero up to the start time, through the operating point.
"""
import numpy as np

UI = 62.5e-12
EDGE = 15e-12
SWING = 0.4
SOURCE_R = 50.0
PAD_C = 200e-15

# Fibonacci LFSR, new bit = stage a XOR stage b, seeded with all ones
POLYNOMIALS = {7: (7, 6), 31: (31, 28)}
SEED = "all ones"


def prbs(order, count, seed=None):
    """count bits of PRBS7 (x^7+x^6+1) or PRBS31 (x^31+x^28+1).

    The register starts at the seed (all ones unless given as an int). Each step outputs
    the XOR of the two tapped stages and shifts it in, so bit n = bit(n-a) XOR bit(n-b)
    with the seed as the bits before the first.
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}; use 7 or 31")
    if count < 0:
        raise ValueError("bit count must not be negative")
    first, second = POLYNOMIALS[order]
    mask = (1 << order) - 1
    state = mask if seed is None else int(seed)
    if not 0 < state <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit value")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[index] = bit
    return bits


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)


def _levels(symbols):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0:
        raise ValueError("need a non-empty sequence of bits")
    if not np.issubdtype(symbols.dtype, np.number):
        raise ValueError("bits must be numbers")
    return symbols


def pwl_points(levels, start, ui=UI, edge=EDGE, swing=SWING, idle=0.0):
    """Breakpoints (time, EMF of the positive side about vct) for a list of levels in -1..+1.

    Level 0 is idle. The EMF sits at idle * swing (zero unless given) until start, then holds
    level * swing for one ui each, with a linear ramp of `edge` centred on each boundary where the level changes.
    The last level holds after the final bit.
    """
    levels = _levels(levels).astype(float)
    if np.any(np.abs(levels) > 1):
        raise ValueError("levels must lie between -1 and +1")
    if not 0 < edge < ui:
        raise ValueError("the edge must be positive and shorter than a UI")
    if start < edge:
        raise ValueError("start must leave room for the first edge after the operating point")
    times = [0.0]
    values = [idle * swing]
    previous = idle
    for index, level in enumerate(levels):
        if level == previous:
            continue
        boundary = start + index * ui
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [previous * swing, level * swing]
        previous = level
    return np.array(times), np.array(values)


def bit_levels(bits):
    """0 and 1 to -1 and +1; anything else is refused."""
    bits = _levels(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return 2 * bits.astype(float) - 1


def pulse_levels(before=0, after=1):
    """One +1 bit between idle UIs, for pulse responses; at least one idle UI must follow."""
    if after < 1:
        raise ValueError("a pulse needs an idle UI after it")
    return np.concatenate([np.zeros(before), [1.0], np.zeros(after)])


def _pwl_text(times, values, per_line=4):
    pairs = [f"{t:.6g} {v:.6g}" for t, v in zip(times, values)]
    rows = ["+ " + " ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(\n" + "\n".join(rows) + " )"


def netlist(levels, start, outp="txp", outn="txn", vct="vct", ref="0", ui=UI, edge=EDGE,
            swing=SWING, prefix="tx", delay=0.0, idle=0.0):
    """ngspice lines for the transmitter: PWL EMFs about vct, 50 ohm a side, 200 fF pads to ref.

    levels are -1, 0 or +1 per UI (use bit_levels for a bit stream). The negative side
    carries the mirror image, so the common mode stays at vct. A delay shifts the whole
    pattern in the simulator (td=), so that the breakpoints keep their precision; idle is
    the level held until the first bit.
    """
    times, values = pwl_points(levels, start, ui, edge, swing, idle)
    shift = f" td={delay!r}" if delay else ""
    lines = [
        f"* bench transmitter, {2 * swing * 1e3:.0f} mVppd into 100 ohm, {edge * 1e12:g} ps edges 0-100%",
        f"v{prefix}p {prefix}_emfp {vct} {_pwl_text(times, values)}{shift}",
        f"v{prefix}n {prefix}_emfn {vct} {_pwl_text(times, 0.0 - values)}{shift}",
        f"r{prefix}p {prefix}_emfp {outp} {SOURCE_R:g}",
        f"r{prefix}n {prefix}_emfn {outn} {SOURCE_R:g}",
        f"c{prefix}p {outp} {ref} {PAD_C:g}",
        f"c{prefix}n {outn} {ref} {PAD_C:g}",
    ]
    return "\n".join(lines) + "\n"



def emf_waveform(levels, start, time, ui=UI, edge=EDGE, swing=SWING):
    """Positive-side EMF about vct sampled at `time`, for checks and for the budget."""
    times, values = pwl_points(levels, start, ui, edge, swing)
    return np.interp(time, times, values)

"""Parameters of the real-number model from block benches at one corner, and the model runs."""
import pathlib
import re
import resource
import subprocess
import warnings

import numpy as np
from scipy import optimize

import budget
import ctle_ac
import kit
import lanebase as bench
import lanecheck as lc
import make_channel
import transmitter

ROOT = kit.ROOT
MODEL = ROOT / "build" / "model" / "rx_model_sim"
UI = lc.UI

# pulse rows: the budget's cursor span
PULSE_PRE = budget.PRE_CURSORS
PULSE_LEN = budget.PRE_CURSORS + 1 + budget.POST_CURSORS

# Nodes of the DFE core and the error latch that the measurements read, as ngspice
# expressions. The decks' instance lines are in DFE_BENCH; a new core changes these two.
PROBES = {
    "summer0": "v(s0p)-v(s0n)",
    "summer1": "v(s1p)-v(s1n)",
    "decision1": "v(d1p)-v(d1n)",
    "preamplifier": "v(xerr.pp)-v(xerr.pn)",
    "clock": "v(ck0p)-v(ck0n)",
}
CLOCK_NODES = ("ck0p", "ck0n")

# temperatures of the drift runs, and the supply drop
TEMP_LOW = -40.0
TEMP_HIGH = 105.0
SUPPLY_DROP = 0.05

# drift staircase: (vin, tap1, tap2, tap3, trim) per level; code 32 is bit 5 alone
DRIFT_CODE = 32
DRIFT_LEVELS = ((-0.02, 0, 0, 0, 0), (0.02, 0, 0, 0, 0), (0.05, 0, 0, 0, 0), (0.05, DRIFT_CODE, 0, 0, 0),
                (0.05, 0, 0, 0, DRIFT_CODE), (0.05, 0, DRIFT_CODE, 0, 0), (0.05, 0, 0, DRIFT_CODE, 0))
TRIM_CODE = 32

# The same staircase goes on through two short windows of input levels around the error
# latch's decision point at dLev 0 and at DLEV_CODE, as the corner's threshold sweeps found
# them, so that the dLev step is read at every drift temperature and supply. The threshold
# sits at a fixed summer output, so a summer whose gain moves with temperature moves the
# crossing in input: summer loads drawn in rhigh gain about a third at -40 C at slow and
# lose about a fifth at 105 C. A window that the crossing misses is moved once, with its
# width, so that its middle sits where a line through its points nearest zero crosses, and
# the staircase runs again (THRESHOLD_RUNS runs at most).
DLEV_CODE = 16
THRESHOLD_WINDOW_0 = np.linspace(-0.01, 0.01, 9)
THRESHOLD_WINDOW_SPAN = (0.7, 1.7)
THRESHOLD_WINDOW_POINTS = 21
THRESHOLD_FIT_POINTS = 5
THRESHOLD_RUNS = 2
THRESHOLD_REACH = 3

# Clock jitter: the clock buffer's differential output noise at its balanced point, which
# is the state at a crossing, over the slope of its edges in the h1 loop. The bench
# clock's 50 ohm sources are left noiseless, because the reference is not ours.
JITTER_BAND = (1e7, 4e10)
JITTER_SWEEP_STOP = 1e11
NOISE_POINTS_PER_DECADE = 10
JITTER_SLOPE_SPAN = 1e-12

# summer curve: a sweep wide enough for the largest summer input of any pair to bend
CURVE_SPAN = 0.5
CURVE_POINTS = 101
CURVE_RIPPLE = 0.5e-3

# summer step: small enough to stay linear, read on the budget's time grid
STEP_LEVEL = 0.02
STEP_START = 100e-12
STEP_RECORD = 400e-12

# The main pair's self-heating goes on for tens of nanoseconds after the step has settled
# electrically, so the same deck records on at a coarser pace. A tail under a tenth of a
# percent of the step is taken as a record that shows none.
TAIL_RECORD = 50e-9
TAIL_PACE = 100e-12
TAIL_FLOOR = 1e-3

# The h1 loop follows the tail in the same run, with the clock through clk_buffer and bits
# at the summer input. Only summer 0 has h1 (from L1 1), so s0 - s1 is its h1 share.
LOOP_CODE = 32
LOOP_LEVEL = 0.05
LOOP_DAC_SETTLE = 2e-9
LOOP_BITS = 48
LOOP_RUN = 6

# Sine pacing on the step record and the loop (mean steps 1.6 and 1.2 ps at tt). The
# breakpoints every picosecond that it replaced put 17,000 points there.
STEP_PACING = (62e9, 86e9)

# front-end transient for the CTLE's large-signal limit: a preamble for the channel's
# memory, then two PRBS7 periods, the second one read
FRONT_PREAMBLE = 40
FRONT_PERIODS = 3
# Sine pacing of the stimulus, the lane's frequencies. At tt the samples lie within 1.1 mV
# of a run with 2.5 ps breakpoints, for 32 CPU s against its 110 s.
FRONT_PACING = (31e9, 43e9)
# At the transmitter's own swing the front end barely bends at the chosen pair, so a second
# run at twice the swing finds the limit, and the first pins the gain.
FRONT_STRONG = 2.0


class ParameterError(RuntimeError):
    pass


# pure figures

def relative_slope(low, high, span, reference):
    """(high - low) / span as a share of reference, per unit of span."""
    if not np.isfinite([low, high, reference]).all() or reference == 0 or span == 0:
        raise ParameterError(f"no slope from {low}, {high} over {span} with reference {reference}")
    return (high - low) / span / reference


def tanh_limit(vin, out, gain):
    """Output level L of out = L tanh(gain vin / L), fitted over the whole sweep.

    A sweep that never bends gives no limit, so a fit at the search's upper end raises.
    """
    vin = np.asarray(vin, float)
    out = np.asarray(out, float)
    if vin.size < 5 or vin.shape != out.shape or not np.all(np.isfinite(out)) or gain <= 0:
        raise ParameterError("the summer sweep is too short or broken")
    out = out - np.interp(0.0, vin, out)
    linear = gain * np.max(np.abs(vin))
    upper = 20 * linear

    def error(level):
        return np.sum((level * np.tanh(gain * vin / level) - out) ** 2)

    fit = optimize.minimize_scalar(error, bounds=(0.05 * linear, upper), method="bounded",
                                   options={"xatol": 1e-6})
    if fit.x > 0.9 * upper:
        raise ParameterError("the summer output does not bend over the sweep: no limit found")
    return float(fit.x)


def ctle_limit(linear, measured):
    """Gain g and output level L of measured = L tanh(g linear / L), both at the same
    sampling instants.

    The gain takes up a difference between the transient and the AC run that holds at every
    level, and the limit only a bend. Samples that do not follow the pulse response, or a
    gain at the edge of its search, raise.
    """
    linear = np.asarray(linear, float)
    measured = np.asarray(measured, float)
    if linear.size < 20 or linear.shape != measured.shape or \
            not np.all(np.isfinite(linear) & np.isfinite(measured)):
        raise ParameterError("the front-end samples are too few or broken")
    if np.corrcoef(linear, measured)[0, 1] < 0.9:
        raise ParameterError("the front-end samples do not follow the pulse response")
    peak = np.max(np.abs(linear))
    upper = 20 * peak
    gains = (0.5, 2.0)

    def gain_at(level):
        def error(gain):
            return np.sum((level * np.tanh(gain * linear / level) - measured) ** 2)
        fit = optimize.minimize_scalar(error, bounds=gains, method="bounded", options={"xatol": 1e-7})
        return float(fit.x), float(fit.fun)

    fit = optimize.minimize_scalar(lambda level: gain_at(level)[1], bounds=(0.3 * peak, upper),
                                   method="bounded", options={"xatol": 1e-6})
    # A front end that stays straight up to its largest sample gets the top of the search,
    # 20 times that sample, where L tanh(x / L) falls short of x by under 0.1%.
    level = float(upper) if fit.x > 0.9 * upper else float(fit.x)
    gain = gain_at(level)[0]
    if not gains[0] * 1.01 < gain < gains[1] * 0.99:
        raise ParameterError(f"the front-end gain against the pulse response is {gain:.3g}")
    return gain, level


def summer_curve(vin, out, span=CURVE_SPAN, points=CURVE_POINTS):
    """The static summer output on a uniform input grid over +-span, less its value at zero
    input, because the model adds the summer's offset on its own."""
    vin = np.asarray(vin, float)
    out = np.asarray(out, float)
    if vin.size < 5 or vin.shape != out.shape or not np.all(np.isfinite(vin) & np.isfinite(out)):
        raise ParameterError("the summer curve sweep is too short or broken")
    if vin[0] > -span + 1e-9 or vin[-1] < span - 1e-9 or np.any(np.diff(vin) <= 0):
        raise ParameterError(f"the summer curve sweep must rise through +-{span} V")
    if np.any(np.diff(out) < -CURVE_RIPPLE) or not out[-1] - out[0] > 0:
        raise ParameterError("the summer output does not rise with its input")
    # the flat ends ripple by a few microvolts, which the running maximum takes out
    out = np.maximum.accumulate(out)
    grid = np.linspace(-span, span, points)
    return np.interp(grid, vin, out) - np.interp(0.0, vin, out)


def summer_kernel(time, out, start, step=budget.STEP):
    """Impulse response of the summer, unit area on the `step` grid, from its small step.

    The input step sits at `start`; returns the kernel from there and the delay to half the
    swing. A step that has not settled by the end of the record raises.
    """
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    if time.size < 10 or time.shape != out.shape or not np.all(np.isfinite(out)):
        raise ParameterError("the summer step is too short or broken")
    before = out[time < start]
    if before.size == 0 or time[-1] < start + 200 * step:
        raise ParameterError("the summer step record does not span the step")
    grid = start + step * np.arange(int((time[-1] - start) / step) + 1)
    response = np.interp(grid, time, out)
    tail = response[int(0.8 * response.size):]
    swing = np.mean(tail) - before[-1]
    if not swing > 0:
        raise ParameterError(f"the summer step swings {swing * 1e3:.3g} mV: a rising input must raise s0")
    if np.ptp(tail) > 0.02 * swing:
        raise ParameterError("the summer step has not settled by the end of its record")
    normalised = (response - before[-1]) / swing
    kernel = np.diff(np.concatenate([[0.0], normalised]))
    half = lc.crossings(grid, normalised, rising=True, level=0.5)
    if half.size == 0:
        raise ParameterError("the summer step never reaches half its swing")
    return kernel / np.sum(kernel), float(half[0] - start)


def summer_tail(time, out, start, settled=STEP_RECORD, floor=TAIL_FLOOR):
    """Share and time constant of the slow part of the summer's step, from `settled` after
    the step at `start` to the end of the record.

    The slow part is fitted as one exponential, c S (1 - exp(-t / tau)), where S is the
    whole swing; c is negative for a step that droops. A tail under `floor`, a record
    shorter than three time constants or a falling step raises.
    """
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    if time.size < 20 or time.shape != out.shape or not np.all(np.isfinite(out)):
        raise ParameterError("the summer tail record is too short or broken")
    before = out[time < start]
    late = time >= start + settled
    if before.size == 0 or np.count_nonzero(late) < 20:
        raise ParameterError("the summer tail record does not span the step and its tail")
    t = time[late] - start
    y = out[late]
    guess = (y[-1], y[-1] - y[0], (t[-1] - t[0]) / 4)

    def model(t, final, amount, tau):
        return final - amount * np.exp(-t / tau)

    # a record without a tail leaves the covariance undefined, which the checks below catch
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optimize.OptimizeWarning)
            (final, amount, tau), _ = optimize.curve_fit(model, t, y, p0=guess, maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise ParameterError(f"no tail fitted to the summer step: {error}") from error
    swing = final - before[-1]
    if not swing > 0:
        raise ParameterError(f"the summer step swings {swing * 1e3:.3g} mV: a rising input must raise s0")
    share = amount / swing
    if not tau > 0 or abs(share) < floor:
        raise ParameterError(f"the summer step shows no slow tail (share {share:.2g})")
    if t[-1] < 3 * tau:
        raise ParameterError(f"the summer tail ({tau * 1e9:.3g} ns) has not settled within its record")
    return float(share), float(tau)


def h1_share(time, clock, decision, share, bits, first, ui=UI, run=LOOP_RUN):
    """Settled share of the h1 step at the receiving latch's clock crossing.

    L1 1 decides bit j at the j-th falling crossing of `clock` after `first`, and L1 0
    takes bit j + 1 at the next rising crossing, where `share` (the h1 part of summer 0) is
    read. The levels for a settled one and zero come from the runs of ones and zeros that
    open `bits`. Returns the mean share over L1 1's changes of decision, and its lowest
    and highest value. A wrong decision or a pattern without changes raises.
    """
    time = np.asarray(time, float)
    bits = list(bits)
    if time.size < 10 or not all(np.shape(x) == time.shape for x in (clock, decision, share)):
        raise ParameterError("the h1 loop record is too short or broken")
    if bits[:2 * run] != [1] * run + [0] * run:
        raise ParameterError(f"the h1 loop pattern must open with {run} ones and {run} zeros")
    falling = lc.crossings(time, clock, rising=False)
    rising = lc.crossings(time, clock, rising=True)
    falling = falling[falling > first - ui / 2]
    if falling.size < len(bits) // 2:
        raise ParameterError("the h1 loop clock does not switch through the pattern")
    read, decided = {}, {}
    for j in range(0, len(bits) - 1, 2):
        edge = falling[j // 2]
        later = rising[rising > edge]
        if later.size == 0 or later[0] > edge + 1.5 * ui or edge + 0.6 * ui > time[-1]:
            raise ParameterError(f"no receiving edge after bit {j}")
        decided[j] = int(np.interp(edge + 0.6 * ui, time, decision) > 0)
        read[j] = float(np.interp(later[0], time, share))
    wrong = [j for j in decided if decided[j] != bits[j]]
    if wrong:
        raise ParameterError(f"L1 1 decided bits {wrong} wrong in the h1 loop")
    ones = [read[j] for j in decided if 0 < j < run]
    zeros = [read[j] for j in decided if run < j < 2 * run]
    level = {1: np.mean(ones), 0: np.mean(zeros)}
    if abs(level[1] - level[0]) < 1e-3:
        raise ParameterError("the h1 share shows no step")
    shares = [(read[j] - level[decided[j - 2]]) / (level[decided[j]] - level[decided[j - 2]])
              for j in decided if j >= 2 * run and decided[j] != decided[j - 2]]
    if not shares:
        raise ParameterError("L1 1 never changes its decision in the h1 loop")
    return float(np.mean(shares)), float(np.min(shares)), float(np.max(shares))


def pulse_rows(after_ctle, chosen, sample_offset, step=budget.STEP, ui=UI, kernel=None, delay=0.0):
    """Pulse and its time slope at one sampling instant for every code pair.

    The instant is the one of the chosen pair (its peak plus the budget's offset), because
    the lane's clock phase is fixed there and does not move with the CTLE code. With the
    summer's kernel, the rows are those of the summer output referred to its input, read
    `delay` after that instant, where the lane's clock samples the summer.
    """
    after_ctle = np.asarray(after_ctle, float)
    if after_ctle.ndim != 3 or after_ctle.shape[:2] != (budget.CODES, budget.CODES):
        raise ParameterError(f"pulses must be [8, 8, time], got {after_ctle.shape}")
    first, second = chosen
    index = int(np.argmax(after_ctle[first, second])) + int(round(sample_offset))
    read = index + int(round(delay / step))
    pulse = np.empty((budget.CODES * budget.CODES, PULSE_LEN))
    slope = np.empty_like(pulse)
    for pair in range(budget.CODES * budget.CODES):
        row = after_ctle[pair // budget.CODES, pair % budget.CODES]
        if kernel is not None:
            row = np.convolve(row, kernel)[:row.size]
        pulse[pair] = budget.cursors_at(row, read, step, ui)
        slope[pair] = budget.cursors_at(np.gradient(row, step), read, step, ui)
    return pulse, slope, index


def pair_index(first, second):
    return first * budget.CODES + second


# parameter file

def write_parameters(path, entries, comments=()):
    """One `name index value` line per entry, after `#` comment lines."""
    lines = [f"# {text}" for text in comments]
    for name, index, value in entries:
        value = float(value)
        if not np.isfinite(value):
            raise ParameterError(f"{name} {index} is {value}")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ParameterError(f"bad parameter name {name!r}")
        lines.append(f"{name} {int(index)} {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: {index: value}} from a parameter file; raises on a malformed line."""
    table = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            name, index, value = words[0], int(words[1]), float(words[2])
        except (IndexError, ValueError) as error:
            raise ParameterError(f"{path}:{number}: not `name index value`: {line!r}") from error
        if len(words) != 3 or not np.isfinite(value):
            raise ParameterError(f"{path}:{number}: not `name index value`: {line!r}")
        table.setdefault(name, {})[index] = value
    return table


def read_figures(text):
    """`name = value` lines of a model run, numbers only."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            continue
    return figures


# decks

def overrides(temp=None, supply=None, ctx=None):
    """Deck lines that move the temperature or both supplies from the corner's own."""
    lines = []
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if supply is not None:
        lines.append(f".param vcc={ctx.vcc * supply:.6g} vdd={ctx.vdd * supply:.6g}")
    return "\n".join(lines)


def level_wave(values, scale=None, load=False):
    """pwl through `values`, one a level, each held SWEEP_STEP after the power-up; with
    scale, every value is a multiple of that parameter, so that it follows the supply.
    With load, the wave is zero until the codes load at CODE_LOAD."""
    starts = bench.SETTLE_TIME + bench.SWEEP_STEP * np.arange(len(values))
    edge = bench.SWEEP_EDGE
    text = [f"{{{scale}*{value:g}}}" if scale else f"{value:.6g}" for value in values]
    corners = [f"0 {text[0]}"]
    if load:
        zero = f"{{{scale}*0}}" if scale else "0"
        corners = [f"0 {zero}", f"{bench.exact(bench.CODE_LOAD)} {zero}",
                   f"{bench.exact(bench.CODE_LOAD + bench.CODE_EDGE)} {text[0]}"]
    for start, before, value in zip(starts[1:], text[:-1], text[1:]):
        corners += [f"{start:.9g} {before}", f"{start + edge:.9g} {value}"]
    return "pwl(" + " ".join(corners) + ")"


def code_wave_lines(name, stem, codes):
    """Seven code pins whose code changes level by level."""
    bits = np.array([bench.encode(code) for code in codes])
    lines = []
    for index in range(7):
        column = bits[:, index]
        if np.all(column == column[0]):
            lines.append(f"v{name}{index} {stem}{index} 0 {bench.code_pin(column[0])}")
        else:
            lines.append(f"v{name}{index} {stem}{index} 0 {level_wave(column, scale='vdd', load=column[0] != 0)}")
    return "\n".join(lines)


DFE_BENCH = """xdfe inp inn 0 ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n l2p l2n l2p l2n l2p l2n l2p l2n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core
xerr s0p s0n ck0n ck0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch
vcm inn vcc -0.25
vckp ck0p vcc -0.9
vckn ck0n vcc -1.2
vl2p l2p vcc 0
vl2n l2n vcc -0.3
"""


def trim_dacs(text):
    """The bench's bias and DACs with the three trim DACs on code pins."""
    for dac, stem in (("xdac_tr0", "r0b"), ("xdac_tr1", "r1b"), ("xdac_tre", "reb")):
        old = f"{dac} 0 0 0 0 0 0 0 "
        if old not in text:
            raise ParameterError(f"{dac} is not in the bench's DAC list")
        text = text.replace(old, f"{dac} " + " ".join(f"{stem}{bit}" for bit in range(7)) + " ")
    return text


def dfe_deck(ctx, vin, taps, trims, extra="", tap2=0, tap3=0, dlev=0):
    """DFE core and error latch at a static clock (L1 of phase 1 transparent), from zero.

    taps (h1), tap2, tap3, dlev and trims are per-level code lists (or one code), vin a pwl
    or a level.
    """
    nodes = {"t1": "t1b", "t2": "t2b", "t3": "t3b", "dl": "dlb", "r0": "r0b", "r1": "r1b", "re": "reb"}
    lines = []
    for name, codes in (("t1", taps), ("t2", tap2), ("t3", tap3), ("dl", dlev),
                        ("r0", trims), ("r1", trims), ("re", trims)):
        codes = list(np.atleast_1d(codes))
        lines.append(code_wave_lines(name, nodes[name], codes))
    return f"""* DFE core and error latch for the model's parameters
{ctx.includes()}
{extra}
{bench.supplies(True, bench.BLOCK_SUPPLIES)}
{trim_dacs(bench.BIAS_AND_DACS)}
{chr(10).join(lines)}
vin inp inn {vin}
{DFE_BENCH}{bench.latch_start_lines()}
.control
{{control}}
.endc
.end
"""


def threshold_windows(gain, threshold_0, threshold_code):
    """Input levels of the two threshold windows by dLev code, placed from the corner's
    thresholds (V at the summer output) and its summer gain."""
    return {0: threshold_0 / gain + THRESHOLD_WINDOW_0,
            DLEV_CODE: threshold_code / gain * np.linspace(*THRESHOLD_WINDOW_SPAN, THRESHOLD_WINDOW_POINTS)}


def threshold_levels(windows):
    """Input levels and dLev codes of the threshold windows ({code: input levels}), and the
    indices of the levels to read for each code. Each window opens with its first level
    twice while the DAC settles."""
    levels, read = [], {}
    for code, window in windows.items():
        levels.append((float(window[0]), code))
        read[code] = list(range(len(levels), len(levels) + window.size))
        levels += [(float(vin), code) for vin in window]
    return levels, read


def recentred_window(vin, pre):
    """The window moved, with its width, so that its middle sits where a line through its
    THRESHOLD_FIT_POINTS points nearest zero crosses zero; a crossing further than
    THRESHOLD_REACH window widths away, as a flat preamplifier gives, raises."""
    vin = np.asarray(vin, float)
    pre = np.asarray(pre, float)
    nearest = np.argsort(np.abs(pre))[:THRESHOLD_FIT_POINTS]
    slope, offset = np.polyfit(vin[nearest], pre[nearest], 1)
    middle = (vin[0] + vin[-1]) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = -offset / slope
    if not np.isfinite(crossing) or abs(crossing - middle) > THRESHOLD_REACH * np.ptp(vin):
        raise ParameterError("the preamplifier gives no crossing within "
                             f"{THRESHOLD_REACH} window widths to extrapolate to")
    return vin - middle + crossing


def threshold_crossing(s0, pre):
    """Summer output where the error latch's preamplifier output crosses zero, exactly once
    along a rising window; a flat summer or no single crossing raises."""
    s0 = np.asarray(s0, float)
    pre = np.asarray(pre, float)
    if s0.size < 3 or s0.shape != pre.shape or not np.all(np.isfinite(s0) & np.isfinite(pre)):
        raise ParameterError("the threshold window is short or broken")
    if np.any(np.diff(s0) <= 0):
        raise ParameterError("the summer output does not rise through the threshold window")
    steps = np.arange(s0.size, dtype=float)
    crossing = lc.crossings(steps, pre, rising=pre[-1] > pre[0])
    if crossing.size != 1:
        raise ParameterError(f"{crossing.size} threshold crossings in the window")
    return float(np.interp(crossing[0], steps, s0))


def drift_figures(ctx, name, figures, temp=None, supply=None):
    """Summer gain, tap steps, trim steps of both phases and the dLev step from one
    staircase, at the summer output. A threshold window that the crossing misses is moved
    and the staircase runs again, THRESHOLD_RUNS runs at most."""
    windows = threshold_windows(figures["summer_gain"], figures["threshold_0_mv"] * 1e-3,
                                figures[f"threshold_{DLEV_CODE}_mv"] * 1e-3)
    for run in range(1, THRESHOLD_RUNS + 1):
        run_name = name if run == 1 else f"{name}_window{run}"
        result, missed = drift_run(ctx, run_name, windows, temp, supply)
        if not missed:
            return result
        for code, (error, vin, pre) in missed.items():
            if run == THRESHOLD_RUNS:
                raise ParameterError(f"{run_name}: dLev code {code}: {error}")
            try:
                windows[code] = recentred_window(vin, pre)
            except ParameterError as flat:
                raise ParameterError(f"{run_name}: dLev code {code}: {error}; {flat}") from flat
            print(f"{run_name}: dLev code {code}: {error}; window moved to "
                  f"{windows[code][0] * 1e3:.1f} .. {windows[code][-1] * 1e3:.1f} mV at the input")


def drift_run(ctx, name, windows, temp, supply):
    """One drift staircase with the given threshold windows: its figures, and for each window
    with no single crossing the reason, its input levels and its preamplifier outputs."""
    threshold, read = threshold_levels(windows)
    levels = [level[:4] + (0, level[4]) for level in DRIFT_LEVELS] + [(vin, 0, 0, 0, code, 0) for vin, code in threshold]
    vin, tap1, tap2, tap3, dlev, trims = (list(column) for column in zip(*levels))
    text = dfe_deck(ctx, level_wave(vin), tap1, trims, overrides(temp, supply, ctx), tap2=tap2, tap3=tap3,
                    dlev=dlev)
    at = bench.SETTLE_TIME + bench.SWEEP_STEP * (np.arange(len(levels)) + 1)
    lets, vectors = probe_lines(("summer0", "summer1", "preamplifier"))
    data = bench.run_from_power_up(ctx, name, text, stop=at[-1], vectors=f"v(inp) v(inn) {vectors}",
                                   before_write=lets)
    values = {key: np.interp(at, data["time"], data[key]) for key in ("summer0", "summer1", "preamplifier")}
    vin_read = np.interp(at, data["time"], data["v(inp)"] - data["v(inn)"])
    if np.max(np.abs(vin_read - vin)) > 1e-6:
        raise ParameterError(f"{name}: the staircase was not read at its levels")
    result = staircase_figures(values["summer0"], values["summer1"])
    points, missed = {}, {}
    for code, index in read.items():
        index = len(DRIFT_LEVELS) + np.array(index)
        try:
            points[code] = threshold_crossing(values["summer0"][index], values["preamplifier"][index])
        except ParameterError as error:
            missed[code] = (str(error), vin_read[index], values["preamplifier"][index])
    if missed:
        return None, missed
    result["dlev_out"] = (points[DLEV_CODE] - points[0]) / DLEV_CODE
    if not result["dlev_out"] > 0:
        raise ParameterError(f"{name}: dLev step {result['dlev_out'] * 1e3:.3f} mV, a positive code must raise the threshold")
    return result, {}


def staircase_figures(s0, s1):
    """Figures of the drift staircase (levels as DRIFT_LEVELS), volts at the summer output."""
    gain = (s0[1] - s0[0]) / (DRIFT_LEVELS[1][0] - DRIFT_LEVELS[0][0])
    figures = {
        "gain": gain,
        "tap1_out": (s0[2] - s0[3]) / DRIFT_CODE,
        "trim0_out": (s0[2] - s0[4]) / DRIFT_CODE,
        "trim1_out": (s1[2] - s1[4]) / DRIFT_CODE,
        "tap2_out": (s0[2] - s0[5]) / DRIFT_CODE,
        "tap3_out": (s0[2] - s0[6]) / DRIFT_CODE,
    }
    for key, value in figures.items():
        if not value > 0:
            raise ParameterError(f"drift staircase: {key} = {value:.4g}, a positive figure was expected")
    figures["tap1_in"] = figures["tap1_out"] / gain
    figures["trim_in"] = figures["trim0_out"] / gain
    figures["offset0_in"] = (s0[0] + s0[1]) / 2 / gain
    figures["offset1_in"] = (s1[0] + s1[1]) / 2 / gain
    return figures


def error_trim(ctx, threshold_0_mv):
    """Trim step of the error latch at the summer output, from its threshold crossing."""
    span, points = 0.3, 121
    levels = np.linspace(-span, span, points)
    text = dfe_deck(ctx, level_wave(levels), 0, TRIM_CODE)
    at = bench.SETTLE_TIME + bench.SWEEP_STEP * (np.arange(points) + 1)
    lets, vectors = probe_lines(("summer0", "preamplifier"))
    data = bench.run_from_power_up(ctx, "error_trim", text, stop=at[-1], vectors=f"v(inp) v(inn) {vectors}",
                                   before_write=lets)
    s0 = np.interp(at, data["time"], data["summer0"])
    pre = np.interp(at, data["time"], data["preamplifier"])
    crossing = lc.crossings(s0, pre, rising=pre[-1] > pre[0])
    if crossing.size != 1:
        raise ParameterError(f"error latch with trim {TRIM_CODE}: {crossing.size} threshold crossings")
    step = (float(crossing[0]) - threshold_0_mv * 1e-3) / TRIM_CODE
    if not step > 0:
        raise ParameterError(f"error latch trim step {step * 1e3:.3f} mV: a positive trim must raise the decision")
    return step


def ctle_pair_deck(ctx, pair, extra=""):
    """The front end's AC deck reduced to one code pair, with optional overrides.

    Where the corner's own AC deck kept its seed, this deck takes it too: at 105 C and tt
    every method failed from zero on the CTLEs with their mute steering, and from the
    corner's point gmin stepping converged in 4 s.
    """
    seed = ctx.dir / "ctle_ac" / "nodeset.spice"
    text = ctle_ac.deck_text(ctx.dir / "header.spice", [ctx.netlist], seed if seed.exists() else None)
    first, second = pair
    full = " ".join(str(code) for code in range(ctle_ac.CODES))
    for old, new in ((f"foreach i {full}", f"foreach i {first}"), (f"foreach j {full}", f"foreach j {second}")):
        if old not in text:
            raise ParameterError("the CTLE AC deck has no code loop to narrow")
        text = text.replace(old, new)
    return text.replace(".param c1=0 c2=0", f".param c1=0 c2=0\n{extra}", 1)


def channel_file(ctx):
    """The channel netlist that the front-end decks include: the specification's, or a
    variant of the generator written into the run folder."""
    variant = getattr(ctx, "channel", "specification")
    if variant == "specification":
        return ROOT / "channel" / "channel.sp"
    path = ctx.dir / f"channel_{variant}.sp"
    path.write_text(make_channel.netlist(make_channel.build(variant), variant))
    return path


def channel_ladder(ctx):
    return make_channel.build(getattr(ctx, "channel", "specification"))


def pair_cursors(ctx, name, pair, index, temp=None, supply=None):
    """Cursors at the fixed sampling index for one pair, from its own AC run."""
    folder = ctx.step_dir(name)
    deck = folder / f"{name}.sp"
    deck.write_text(ctle_pair_deck(ctx, pair, overrides(temp, supply, ctx)))
    _, cpu = kit.run_ngspice(deck, folder)
    ctx.cpu[name] = cpu
    freq, _, gain = ctle_ac.read_table(folder / f"ac_{pair[0]}{pair[1]}")
    bins, time = budget.fft_grid()
    shaped = budget.ctle_on_grid(freq, gain[None, None, :], bins)
    _, after = budget.pulses(channel_ladder(ctx), shaped, bins, time)
    return budget.cursors_at(after[0, 0], index)


def loop_bits():
    """Runs of ones and zeros for the settled h1 levels, then PRBS7."""
    return [1] * LOOP_RUN + [0] * LOOP_RUN + list(transmitter.prbs7(LOOP_BITS - 2 * LOOP_RUN))


def summer_step_deck(ctx, start, extra=""):
    """DFE deck whose clock comes through clk_buffer, held high for the step and its tail
    and then running, with h1 of summer 0 at LOOP_CODE and bits at the summer input."""
    tail_end = start + TAIL_RECORD
    code_on = tail_end + UI
    clock_on = code_on + LOOP_DAC_SETTLE
    bits = loop_bits()
    edge = budget.STEP
    corners = [(0.0, -STEP_LEVEL), (start - edge / 2, -STEP_LEVEL), (start + edge / 2, STEP_LEVEL)]
    level = STEP_LEVEL
    for index, bit in enumerate(bits):
        change = clock_on + (index - 0.5) * UI
        new = LOOP_LEVEL if bit else -LOOP_LEVEL
        corners += [(change - edge / 2, level), (change + edge / 2, new)]
        level = new
    wave = "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in corners) + ")"
    stop = clock_on + (len(bits) + 1) * UI

    low, high = -bench.CLOCK_CM_DROP - bench.CLOCK_SWING, -bench.CLOCK_CM_DROP + bench.CLOCK_SWING
    clock_edge = bench.CLOCK_EDGE
    first = clock_on - clock_edge / 2
    clock = []
    for node, (one, other) in (("ckp", (high, low)), ("ckn", (low, high))):
        clock.append(f"v{node} {node}_s vcc pulse({one:.3f} {other:.3f} {bench.exact(first)} {clock_edge} "
                     f"{clock_edge} {bench.exact(UI - clock_edge)} {bench.exact(2 * UI)})")
        clock.append(f"r{node} {node}_s {node} 50")
    clock.append(f"xck ckp ckn {CLOCK_NODES[0]} {CLOCK_NODES[1]} vbn vcc 0 clk_buffer")

    text = dfe_deck(ctx, wave, 0, 0, extra).replace("vckp ck0p vcc -0.9\nvckn ck0n vcc -1.2\n", "\n".join(clock) + "\n")
    if "xck ckp ckn" not in text:
        raise ParameterError("the DFE deck's static clock lines have changed")
    tap_static = code_wave_lines("t1", "t1b", [0])
    if tap_static not in text:
        raise ParameterError("the DFE deck's h1 code lines have changed")
    text = text.replace(tap_static, code_pins_switched("t1", "t1b", LOOP_CODE, code_on))

    # sine pacing on the step and the loop, breakpoints through the tail
    pace = np.arange(start + STEP_RECORD, clock_on - UI, TAIL_PACE)
    points = " ".join(f"{t:.12g} 0" for t in pace)
    sines = bench.pacing_lines([(bench.SETTLE_TIME, start + STEP_RECORD), (clock_on - UI, stop)],
                               STEP_PACING)
    text = text.replace(".control\n", f"vpace pace 0 pwl({points})\nrpace pace 0 1k\n{sines}\n.control\n", 1)
    return text, stop, clock_on, bits


def code_pins_switched(name, stem, code, at):
    """Seven code pins at zero that take `code` at `at`, over 50 ps."""
    bits = bench.encode(code)
    lines = []
    for index in range(7):
        if bits[index]:
            lines.append(f"v{name}{index} {stem}{index} 0 pwl(0 0 {at:.12g} 0 {at + 50e-12:.12g} {{vdd}})")
        else:
            lines.append(f"v{name}{index} {stem}{index} 0 {{vdd*0}}")
    return "\n".join(lines)


def probe_lines(names):
    """`let` lines that name the PROBES expressions, and the vector list to write."""
    return "\n".join(f"let {name} = {PROBES[name]}" for name in names), " ".join(names)


def summer_step(ctx):
    """The summer's kernel, half-swing delay and self-heating tail from a small step at its
    input, and the h1 share and the buffered clock's edges from the loop that follows in
    the same run."""
    start = bench.SETTLE_TIME + STEP_START
    text, stop, clock_on, bits = summer_step_deck(ctx, start)
    lets, vectors = probe_lines(("summer0", "summer1", "clock", "decision1"))
    data = bench.run_from_power_up(ctx, "summer_step", text, stop=stop, vectors=f"v(inp) v(inn) {vectors}",
                                   before_write=lets)
    time = data["time"]
    step = time <= start + STEP_RECORD
    kernel, delay = summer_kernel(time[step], data["summer0"][step], start)
    tail = time <= start + TAIL_RECORD
    share, tau = summer_tail(time[tail], data["summer0"][tail], start)
    loop = time >= clock_on - UI
    h1 = h1_share(time[loop], data["clock"][loop], data["decision1"][loop],
                  (data["summer0"] - data["summer1"])[loop], bits, clock_on)
    edges = clock_edges(time[loop], data["clock"][loop], clock_on)
    return kernel, delay, share, tau, h1, edges


def summer_step_at(ctx, name, temp):
    """The summer's kernel and half-swing delay at another temperature, from the step alone."""
    start = bench.SETTLE_TIME + STEP_START
    text, _, _, _ = summer_step_deck(ctx, start, overrides(temp=temp))
    lets, vectors = probe_lines(("summer0",))
    data = bench.run_from_power_up(ctx, name, text, stop=start + STEP_RECORD, vectors=vectors, before_write=lets)
    return summer_kernel(data["time"], data["summer0"], start)


def clock_edges(time, clock, first, ui=UI, span=JITTER_SLOPE_SPAN):
    """Mean slope of the clock's crossings (V/s) and the delay of its falling crossings, where
    phase 1 samples, from one UI after the rising crossings, where phase 0 does (s).

    A record with fewer than four crossings each way, or with edges of mixed steepness, raises.
    """
    time = np.asarray(time, float)
    clock = np.asarray(clock, float)
    if time.size < 10 or clock.shape != time.shape or not np.all(np.isfinite(clock)):
        raise ParameterError("the clock record is too short or broken")
    rising = lc.crossings(time, clock, rising=True)
    falling = lc.crossings(time, clock, rising=False)
    rising = rising[(rising > first) & (rising < time[-1] - span)]
    falling = falling[(falling > first) & (falling < time[-1] - span)]
    if rising.size < 4 or falling.size < 4:
        raise ParameterError("the clock does not switch through its record")
    slopes = [abs(np.interp(t + span, time, clock) - np.interp(t - span, time, clock)) / (2 * span)
              for t in np.concatenate([rising, falling])]
    if np.min(slopes) < 0.8 * np.max(slopes):
        raise ParameterError("the clock's edges differ in steepness by more than 20%")
    pairs = [later[0] - edge for edge in rising for later in [falling[falling > edge]] if later.size]
    if len(pairs) < 4 or max(pairs) > 1.5 * ui or min(pairs) < 0.5 * ui:
        raise ParameterError("the clock's falling crossings do not follow its rising ones by about a UI")
    return float(np.mean(slopes)), float(np.mean(pairs) - ui)


def clock_jitter(noise_rms, slope):
    """rms time jitter of a crossing from the output noise there (V) and the edge slope (V/s)."""
    if not (np.isfinite(noise_rms) and noise_rms > 0 and np.isfinite(slope) and slope > 0):
        raise ParameterError(f"no jitter from {noise_rms} V rms over {slope} V/s")
    return float(noise_rms / slope)


def clock_noise_deck(ctx, power_up):
    """The DFE deck with the clock through clk_buffer and its inputs held balanced, with
    the supplies ramped for the power-up run or static for the noise run."""
    clock = [f"vckp ckp_s vcc dc {-bench.CLOCK_CM_DROP:.3f} ac 1",
             "rckp ckp_s ckp 50 noisy=0",
             f"vckn ckn_s vcc {-bench.CLOCK_CM_DROP:.3f}",
             "rckn ckn_s ckn 50 noisy=0",
             f"xck ckp ckn {CLOCK_NODES[0]} {CLOCK_NODES[1]} vbn vcc 0 clk_buffer"]
    text = dfe_deck(ctx, "0", 0, 0)
    changes = [("vckp ck0p vcc -0.9\nvckn ck0n vcc -1.2\n", "\n".join(clock) + "\n")]
    if not power_up:
        changes.append((bench.supplies(True, bench.BLOCK_SUPPLIES), bench.supplies(False, bench.BLOCK_SUPPLIES)))
    for old, new in changes:
        if old not in text:
            raise ParameterError("the DFE deck's supply or static clock lines have changed")
        text = text.replace(old, new)
    return text


def clock_noise(ctx):
    """rms differential noise of the clock buffer's output at its balanced point, V.

    Newton finds no operating point of this deck from zero, and a transient operating point
    (optran) from zero stopped at fast, so the deck powers up like the other block decks and
    its node voltages at the end of the power-up seed Newton for the noise run. At slow
    Newton fails from that seed too, and a transient operating point from it holds.
    """
    data = bench.run_from_power_up(ctx, "clock_noise_power_up", clock_noise_deck(ctx, True),
                                   stop=bench.SETTLE_TIME, vectors="all")
    seed = ctx.step_dir("clock_noise") / "nodeset.spice"
    seed.write_text("".join(f".nodeset {name}={float(value[-1]):.12g}\n" for name, value in data.items()
                            if name.startswith("v(") and "#" not in name))
    control = ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
               f"noise v({CLOCK_NODES[0]},{CLOCK_NODES[1]}) vckp dec {NOISE_POINTS_PER_DECADE} "
               f"{JITTER_BAND[0]:g} {JITTER_SWEEP_STOP:g}\n"
               "setplot previous\nlet density = onoise_spectrum\nwrdata clock_noise density")
    text = clock_noise_deck(ctx, False).replace(".control\n", f".include {seed}\n.control\n", 1)
    try:
        folder, _ = ctx.run("clock_noise", text.replace("{control}", control))
    except RuntimeError as error:
        with (ctx.dir / "clock_noise" / "operating_point_attempts.txt").open("a") as handle:
            handle.write(f"Newton from the power-up's node voltages: {error}\n")
        optran = f"optran 0 0 0 1n {bench.exact(bench.SETTLE_TIME)} 0\n"
        folder, _ = ctx.run("clock_noise", text.replace("{control}", optran + control))
    try:
        freq, density = ctle_ac.read_noise(folder / "clock_noise")
        return float(ctle_ac.rms_noise(freq, density[None, :], band=JITTER_BAND[1])[0])
    except ctle_ac.ResponseError as error:
        raise ParameterError(f"clock noise: {error}") from error


def front_end_deck(ctx, pair, bits, drive=1.0, extra=""):
    """Transmitter, channel, pads and both CTLE stages at one code pair, loaded as in the
    AC deck, with PRBS7 from the bench transmitter at `drive` times its swing. The deck is
    written for Newton and runs through kit.power_up_text."""
    tx = transmitter.netlist(transmitter.bit_levels(bits), bench.TX_START, outp="txp", outn="txn",
                             vct="vct", ref="0", swing=drive * transmitter.SWING)
    code_pins = [f"vs{stage}{bit} s{stage}{bit} 0 {{vcc*{(code >> bit) & 1}}}"
                 for stage, code in ((1, pair[0]), (2, pair[1])) for bit in range(3)]
    return f"""* front end at one code pair, PRBS7 through the channel
{ctx.includes()}
.include {channel_file(ctx)}
{extra}
vcc vcc 0 {{vcc}}

* tail bias as in the AC deck
ibn vcc vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
ibnh vcc vbnh 100u
xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u
{chr(10).join(code_pins)}

{tx}xchannel txp txn inp inn 0 channel delay={bench.CHANNEL_DELAY}
xin inp inn vct vcc 0 rx_input
x1 inp inn c1p c1n s10 s11 s12 vbn vbnh 0 vcc 0 ctle1
x2 c1p c1n c2p c2n s20 s21 s22 vbn vbnh 0 vcc 0 ctle2
{chr(10).join(ctle_ac.summer_load_lines())}

.control
.endc
.end
"""


def front_end_stop(bits):
    return bench.TX_START + bench.CHANNEL_DELAY + (len(bits) + 4) * UI


def front_end_run(ctx, name, text, stop):
    """One front-end deck from a power-up from zero; its record from the deck's time zero.

    Newton from zero met the HBT temperature limiter's NaN and failed gmin stepping on
    this deck at tt before it recovered, and with a receive-end line in two sections it
    ended with every node NaN at 105 C, so the deck powers up as the lane does.
    """
    # the transmitter's pwl runs over continuation lines, and power_up_text moves a
    # source's waveform on its first line only
    text = text.replace("\n+ ", " ")
    data, cpu = kit.from_power_up(ctx.dir, ctx.header, name, text, stop, paced=FRONT_PACING,
                                  vectors="v(c2p) v(c2n)")
    ctx.cpu[name] = ctx.cpu.get(name, 0.0) + cpu
    return data


def front_end_limit(ctx, pair, cursors, budget_codes, extra="", suffix=""):
    """The CTLE pair's gain against its pulse response and its output limit, from PRBS7 at
    the summer input at the transmitter's swing and at FRONT_STRONG times it."""
    bits = transmitter.prbs7(FRONT_PREAMBLE + FRONT_PERIODS * 127)
    plan = bench.run_plan({}, {"summer_delay_ps": 0.0, "clock_delay_ps": 0.0, "l1_aperture_ps": 0.0},
                          budget_codes)
    read = np.arange(FRONT_PREAMBLE + 127, FRONT_PREAMBLE + 2 * 127)
    levels = transmitter.bit_levels(bits)
    linear = np.array([sum(cursors[j] * levels[k + PULSE_PRE - j] for j in range(PULSE_LEN)
                           if 0 <= k + PULSE_PRE - j < levels.size) for k in read])
    predicted, measured = [], []
    for name, drive in (("front_end", 1.0), ("front_end_strong", FRONT_STRONG)):
        data = front_end_run(ctx, name + suffix, front_end_deck(ctx, pair, bits, drive, extra),
                             front_end_stop(bits))
        measured.append(lc.sample(data["time"], data["v(c2p)"] - data["v(c2n)"],
                                  bench.TX_START + plan["at_summer"] + read * UI))
        predicted.append(drive * linear)
    return ctle_limit(np.concatenate(predicted), np.concatenate(measured))


def noise_table(ctle_file):
    """rms noise at the summer input for every CTLE code pair, from the noise run in the
    CTLE AC file, integrated exactly as the budget integrates it."""
    try:
        noise = budget.load_noise(ctle_file)
    except (OSError, ValueError, ctle_ac.ResponseError) as error:
        raise ParameterError(f"{ctle_file}: no usable noise: {error}") from error
    if noise is None:
        raise ParameterError(f"{ctle_file} holds no noise run")
    return noise


def front_end_noise(ctle_file, pair):
    """rms noise of pads, termination and both CTLE stages at the summer input."""
    return float(noise_table(ctle_file)[pair])


# the whole extraction

def extract(ctx, budget_codes, ctle_file, figures, temperatures=True):
    """Every parameter of the model at ctx's corner; returns (entries, summary).

    Without `temperatures` the summer step and the front end are not run again at the ends
    of the ramp, and their cold and hot entries repeat the corner's: the lane bench, which
    never runs the ramp, saves those decks.
    """
    pair = (int(budget_codes["ctle1"]), int(budget_codes["ctle2"]))
    gain = figures["summer_gain"]

    # summer output pulses at the lane's sampling instant, and the summer's static curve
    # The lane bench reads its summer at the clock deck's summer delay, so the model does too;
    # the model bench has no clock deck and takes the step's own.
    kernel, summer_delay, tail_share, tail_tau, h1, (edge_slope, phase1_delay) = summer_step(ctx)
    step_delay = summer_delay
    if "summer_delay_ps" in figures:
        summer_delay = figures["summer_delay_ps"] * 1e-12
    start = bench.cpu_now()
    freq, ctle_gain = budget.load_ctle(ctle_file)
    bins, time = budget.fft_grid()
    _, after = budget.pulses(channel_ladder(ctx), budget.ctle_on_grid(freq, ctle_gain, bins), bins, time)
    sample = budget_codes["sample_ps"] * 1e-12 / budget.STEP
    pulse, slope, index = pulse_rows(after, pair, sample, kernel=kernel, delay=summer_delay)
    at_ctle = budget.cursors_at(after[pair], index)
    ctx.cpu["pulses"] = bench.cpu_now() - start
    front_gain, limit = front_end_limit(ctx, pair, at_ctle, budget_codes)
    vin, out = bench.dc_transfer(ctx, "summer_curve", {}, PROBES["summer0"], span=CURVE_SPAN,
                                 points=CURVE_POINTS)
    curve = summer_curve(vin, out)

    # drift of the pulse, the summer and the DACs
    h0 = pulse[pair_index(*pair), PULSE_PRE]
    h0_ctle = at_ctle[PULSE_PRE]
    cursors = {"low": pair_cursors(ctx, "pulse_cold", pair, index, temp=TEMP_LOW),
               "high": pair_cursors(ctx, "pulse_hot", pair, index, temp=TEMP_HIGH),
               "supply": pair_cursors(ctx, "pulse_supply", pair, index, supply=1 - SUPPLY_DROP)}
    cursor = {key: row[PULSE_PRE] for key, row in cursors.items()}
    drift = {"corner": drift_figures(ctx, "drift_corner", figures),
             "low": drift_figures(ctx, "drift_cold", figures, temp=TEMP_LOW),
             "high": drift_figures(ctx, "drift_hot", figures, temp=TEMP_HIGH),
             "supply": drift_figures(ctx, "drift_supply", figures, supply=1 - SUPPLY_DROP)}
    span_t = TEMP_HIGH - TEMP_LOW
    span_v = -SUPPLY_DROP * ctx.vcc

    def slopes(key, reference):
        return (relative_slope(drift["low"][key], drift["high"][key], span_t, reference),
                relative_slope(drift["corner"][key], drift["supply"][key], span_v, reference))

    gain_tc, gain_vc = slopes("gain", drift["corner"]["gain"])
    tap_slopes = {tap: slopes(f"tap{tap}_out", drift["corner"][f"tap{tap}_out"]) for tap in (1, 2, 3)}
    dlev_tc, dlev_vc = slopes("dlev_out", drift["corner"]["dlev_out"])
    trim_tc, _ = slopes("trim_in", drift["corner"]["trim_in"])
    pulse_tc = relative_slope(cursor["low"], cursor["high"], span_t, h0_ctle)
    pulse_vc = relative_slope(h0_ctle, cursor["supply"], span_v, h0_ctle)

    # Summer settling and the front end's limit at the ends of the ramp. The rows are read at
    # the corner's instant, because the lane's clock phase is set once.
    ends = {}
    for key, temp, label in (("low", TEMP_LOW, "cold"), ("high", TEMP_HIGH, "hot")):
        if not temperatures or temp == ctx.temp:
            ends[key] = {"pulse": pulse, "slope": slope, "delay": step_delay, "gain": front_gain, "limit": limit}
            continue
        kernel_t, delay_t = summer_step_at(ctx, f"summer_step_{label}", temp)
        pulse_t, slope_t, _ = pulse_rows(after, pair, sample, kernel=kernel_t, delay=summer_delay)
        gain_t, limit_t = front_end_limit(ctx, pair, cursors[key], budget_codes, overrides(temp=temp), f"_{label}")
        ends[key] = {"pulse": pulse_t, "slope": slope_t, "delay": delay_t, "gain": gain_t, "limit": limit_t}
    del after

    # trims at the summer input
    trim_e = error_trim(ctx, figures["threshold_0_mv"]) / gain
    trims = (drift["corner"]["trim0_out"] / drift["corner"]["gain"],
             drift["corner"]["trim1_out"] / drift["corner"]["gain"], trim_e)

    # Systematic offsets of the schematic: the summer's own at zero input, and for the error
    # latch also its threshold at dLev zero. The error latch's drift is the summer's alone,
    # because its threshold is not swept at the drift temperatures.
    corner = drift["corner"]
    offsets = (corner["offset0_in"], corner["offset1_in"],
               corner["offset0_in"] - figures["threshold_0_mv"] * 1e-3 / gain)
    offset_tcs = tuple((drift["high"][key] - drift["low"][key]) / span_t
                       for key in ("offset0_in", "offset1_in", "offset0_in"))

    # noise and jitter
    noise_v = front_end_noise(ctle_file, pair)
    clock_noise_v = clock_noise(ctx)
    jitter_s = clock_jitter(clock_noise_v, edge_slope)

    entries = [("corner_temp_c", 0, ctx.temp), ("corner_vcc", 0, ctx.vcc), ("ui_s", 0, UI),
               ("pulse_pre", 0, PULSE_PRE), ("pulse_len", 0, PULSE_LEN),
               ("temp_cold_c", 0, TEMP_LOW), ("temp_hot_c", 0, TEMP_HIGH)]
    for suffix, rows, rates in (("", pulse, slope), ("_cold", ends["low"]["pulse"], ends["low"]["slope"]),
                                ("_hot", ends["high"]["pulse"], ends["high"]["slope"])):
        entries += [(f"pulse{suffix}", position, value) for position, value in enumerate(rows.reshape(-1))]
        entries += [(f"pulse_slope{suffix}", position, value) for position, value in enumerate(rates.reshape(-1))]
    entries += [("ctle_gain", 0, front_gain), ("ctle_limit", 0, limit), ("summer_gain", 0, gain),
                ("ctle_gain_cold", 0, ends["low"]["gain"]), ("ctle_limit_cold", 0, ends["low"]["limit"]),
                ("ctle_gain_hot", 0, ends["high"]["gain"]), ("ctle_limit_hot", 0, ends["high"]["limit"]),
                ("summer_span", 0, CURVE_SPAN)]
    entries += [("summer_tail", 0, tail_share), ("summer_tail_s", 0, tail_tau), ("h1_share", 0, h1[0])]
    entries += [("summer_curve", point, value) for point, value in enumerate(curve)]
    entries += [("tap_lsb", tap, figures[f"tap{tap}_lsb_mv"] * 1e-3 / gain) for tap in (1, 2, 3)]
    entries += [("tap_tc", tap, tap_slopes[tap][0]) for tap in (1, 2, 3)]
    entries += [("tap_vc", tap, tap_slopes[tap][1]) for tap in (1, 2, 3)]
    entries += [("dlev_lsb", 0, figures["dlev_lsb_mv"] * 1e-3 / gain), ("dlev_tc", 0, dlev_tc),
                ("dlev_vc", 0, dlev_vc)]
    entries += [("trim_lsb", slicer, value) for slicer, value in enumerate(trims)]
    entries += [("offset", slicer, value) for slicer, value in enumerate(offsets)]
    entries += [("offset_tc", slicer, value) for slicer, value in enumerate(offset_tcs)]
    # the latches' run-length memory is not measured yet, so the model carries none
    entries += [("memory", slicer, 0.0) for slicer in range(3)]
    entries += [("trim_tc", 0, trim_tc), ("gain_tc", 0, gain_tc), ("gain_vc", 0, gain_vc),
                ("pulse_tc", 0, pulse_tc), ("pulse_vc", 0, pulse_vc),
                ("noise_v", 0, noise_v), ("jitter_s", 0, jitter_s), ("phase1_delay_s", 0, phase1_delay)]
    summary = {"pair": pair, "h0_mv": h0 * 1e3, "h0_ctle_mv": h0_ctle * 1e3, "summer_gain": gain,
               "summer_limit_mv": figures["summer_limit_mv"], "ctle_limit_mv": limit * 1e3,
               "summer_delay_ps": summer_delay * 1e12, "summer_tail": tail_share,
               "summer_tail_ns": tail_tau * 1e9, "h1_share": h1, "summer_max_mv": curve[-1] * 1e3, "ctle_gain": front_gain, "trim_lsb_mv": [t * 1e3 for t in trims],
               "offset_mv": [value * 1e3 for value in offsets],
               "offset_tc_uv_per_k": [value * 1e6 for value in offset_tcs],
               "gain_tc": gain_tc, "gain_vc": gain_vc, "trim_tc": trim_tc, "pulse_tc": pulse_tc,
               "pulse_vc": pulse_vc, "dlev_tc": dlev_tc, "dlev_vc": dlev_vc,
               "noise_mv": noise_v * 1e3, "jitter_ps": jitter_s * 1e12,
               "clock_noise_mv": clock_noise_v * 1e3, "clock_slope_mv_per_ps": edge_slope * 1e-9,
               "phase1_delay_ps": phase1_delay * 1e12,
               "dlev_lsb_out_mv": drift["corner"]["dlev_out"] * 1e3}
    for tap in (1, 2, 3):
        summary[f"tap{tap}_tc"], summary[f"tap{tap}_vc"] = tap_slopes[tap]
    for key, label in (("low", "cold"), ("high", "hot")):
        summary[f"summer_delay_{label}_ps"] = ends[key]["delay"] * 1e12
        summary[f"ctle_gain_{label}"] = ends[key]["gain"]
        summary[f"ctle_limit_{label}_mv"] = ends[key]["limit"] * 1e3
        summary[f"h0_{label}_mv"] = ends[key]["pulse"][pair_index(*pair), PULSE_PRE] * 1e3
    summary["summer_step_delay_ps"] = step_delay * 1e12
    return entries, summary


# model runs

def run_model(parameters, scenario, seed=1, codes=None, executable=None):
    """One scenario of the model executable; returns (figures, CPU seconds, output)."""
    executable = pathlib.Path(executable or MODEL)
    if not executable.exists():
        raise ParameterError(f"{executable} is missing: build it with `make model-build`")
    command = [str(executable), f"+params={parameters}", f"+seed={seed}", f"+scenario={scenario}"]
    if codes is not None:
        command.append(f"+codes={codes}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ParameterError(f"model scenario {scenario} exited {result.returncode}: "
                             + " | ".join(output.strip().splitlines()[-5:]))
    return read_figures(result.stdout), cpu, output


def write_codes(path, codes):
    pathlib.Path(path).write_text("".join(f"code_{name} = {int(value)}\n" for name, value in codes.items()))


def eye_error_pct(model_mv, transistor_mv):
    """Model inner eye against the transistor eye, as a share of the transistor eye."""
    if not transistor_mv > 0:
        raise ParameterError(f"the transistor eye is {transistor_mv} mV: nothing to compare")
    if not np.isfinite(model_mv):
        raise ParameterError(f"the model eye is {model_mv}")
    return abs(model_mv - transistor_mv) / transistor_mv * 100

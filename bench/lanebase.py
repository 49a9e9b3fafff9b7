"""Deck pieces, the power-up from zero and the run plan, shared by the lane and model benches."""
import resource
import sys

import numpy as np

import lanecheck as lc
import rawfile
import transmitter

UI = lc.UI

# bench clocks: 600 mVppd differential about vcc - 0.3 V, 50 ohm, 15 ps edges
CLOCK_SWING = 0.15
CLOCK_CM_DROP = 0.3
CLOCK_EDGE = 15e-12
IREF = 100e-6

# run plan: idle, preamble at the summer, then 65 cycles of 2 GHz on the streams
TX_START = 200e-12
PREAMBLE_BITS = 40
STREAM_CYCLES = 65
CYCLE = 8 * UI
STREAM_DELAY = 2.0e-9
END_MARGIN = 0.3e-9

# the lossless line carries only latency, so the lane runs it short
CHANNEL_DELAY = 1.0e-9


class LaneError(RuntimeError):
    pass


def cpu_now():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


BIAS_AND_DACS = """
xbias iref vbn vbnh ir_t1_0 ir_t1_1 ir_t2_0 ir_t2_1 ir_t3_0 ir_t3_1 ir_dlev ir_tr0 ir_tr1 ir_tre vcc vdd 0 bias
xdac_t1_0 t1b0 t1b1 t1b2 t1b3 t1b4 t1b5 t1b6 t1_0p t1_0n ir_t1_0 vdd vcc 0 idac
xdac_t2_0 t2b0 t2b1 t2b2 t2b3 t2b4 t2b5 t2b6 t2_0p t2_0n ir_t2_0 vdd vcc 0 idac
xdac_t3_0 t3b0 t3b1 t3b2 t3b3 t3b4 t3b5 t3b6 t3_0p t3_0n ir_t3_0 vdd vcc 0 idac
xdac_t1_1 0 0 0 0 0 0 0 t1_1p t1_1n ir_t1_1 vdd vcc 0 idac
xdac_t2_1 0 0 0 0 0 0 0 t2_1p t2_1n ir_t2_1 vdd vcc 0 idac
xdac_t3_1 0 0 0 0 0 0 0 t3_1p t3_1n ir_t3_1 vdd vcc 0 idac
xdac_dlev dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 thp thn ir_dlev vdd vcc 0 idac
xdac_tr0 0 0 0 0 0 0 0 tr0p tr0n ir_tr0 vdd vcc 0 idac
xdac_tr1 0 0 0 0 0 0 0 tr1p tr1n ir_tr1 vdd vcc 0 idac
xdac_tre 0 0 0 0 0 0 0 trep tren ir_tre vdd vcc 0 idac
"""


def code_sources(prefix, nodes, code):
    """Sources for a 7-bit sign and magnitude code (bit 6 is the sign), loaded at CODE_LOAD."""
    bits = encode(code)
    return "\n".join(f"v{prefix}{index} {node} 0 {code_pin(bit)}"
                     for index, (node, bit) in enumerate(zip(nodes, bits)))


def code_pin(bit):
    """A code pin's source value: zero through the power-up, then the bit from CODE_LOAD."""
    if not bit:
        return "{vdd*0}"
    return f"pwl(0 0 {exact(CODE_LOAD)} 0 {exact(CODE_LOAD + CODE_EDGE)} {{vdd}})"


def encode(code):
    magnitude = abs(int(code))
    if magnitude > 63:
        raise LaneError(f"code {code} is out of the 6-bit range")
    bits = [(magnitude >> index) & 1 for index in range(6)]
    return bits + [1 if code < 0 else 0]


def static_dfe_deck(ctx, codes, clock_high, vin):
    """DFE core, error latch, bias and DACs with a static clock, powered up from zero.

    With ck0 high, L1 of phase 1 is transparent, so the h1 pair of phase 0 follows the
    sign of the input; L2 and L3 outputs are driven as static ones from the bench.
    Every bench level is referred to vcc, so that it follows the power-up ramp.
    """
    high, low = (-0.9, -1.2) if clock_high else (-1.2, -0.9)
    nodes = lambda stem: [f"{stem}{index}" for index in range(7)]
    return f"""* static DFE figures
{ctx.includes()}
{supplies(True, BLOCK_SUPPLIES)}
{BIAS_AND_DACS}
{code_sources('t1', nodes('t1b'), codes.get('tap1', 0))}
{code_sources('t2', nodes('t2b'), codes.get('tap2', 0))}
{code_sources('t3', nodes('t3b'), codes.get('tap3', 0))}
{code_sources('dl', nodes('dlb'), codes.get('dlev', 0))}
vin inp inn {vin}
vcm inn vcc -0.25
vckp ck0p vcc {high}
vckn ck0n vcc {low}
vl2p l2p vcc 0
vl2n l2n vcc -0.3
xdfe inp inn 0 ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n l2p l2n l2p l2n l2p l2n l2p l2n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core
xerr s0p s0n ck0n ck0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch
{latch_start_lines()}
.control
{{control}}
.endc
.end
"""


# quasi-static sweeps: one input level every 2 ns after the power-up, read at its end
SWEEP_STEP = 2e-9
SWEEP_EDGE = 0.2e-9


def dc_transfer(ctx, name, codes, probe, clock_high=True, span=0.1, points=41):
    """Sweep the differential summer input and return (vin, probe) pairs.

    The sweep is a slow staircase in the power-up transient, not a DC analysis: Newton
    from a guess failed on these decks at the slow corner, and the power-up needs none.
    """
    vin, (out,) = dc_transfers(ctx, name, codes, [probe], clock_high, span, points)
    return vin, out


def dc_transfers(ctx, name, codes, probes, clock_high=True, span=0.1, points=41):
    """As dc_transfer, with several probes read from the same staircase."""
    levels = np.linspace(-span, span, points)
    starts = SETTLE_TIME + SWEEP_STEP * np.arange(points)
    corners = [(0.0, levels[0])]
    for start, before, level in zip(starts[1:], levels[:-1], levels[1:]):
        corners += [(start, before), (start + SWEEP_EDGE, level)]
    wave = "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in corners) + ")"
    at = starts + SWEEP_STEP
    names = [f"probe{index}" for index in range(len(probes))]
    data = run_from_power_up(ctx, name, static_dfe_deck(ctx, codes, clock_high, wave),
                             stop=at[-1], vectors="v(inp) v(inn) " + " ".join(names),
                             before_write="\n".join(f"let {key} = {probe}"
                                                    for key, probe in zip(names, probes)))
    vin = np.interp(at, data["time"], data["v(inp)"] - data["v(inn)"])
    if np.max(np.abs(vin - levels)) > 1e-6:
        raise LaneError(f"{name}: the sweep source was not read at its levels")
    return vin, [np.interp(at, data["time"], data[key]) for key in names]


BLOCK_SUPPLIES = (("vvcc", "vcc", "vcc"), ("vvdd", "vdd", "vdd"))
LANE_SUPPLIES = BLOCK_SUPPLIES + (("vvddd", "vddd", "vdd"), ("vvddc", "vddc", "vdd"))


def supplies(power_up, names):
    """Supply sources and iref; power_up ramps them from zero over {ramp}, which
    run_from_power_up fills in."""
    if power_up:
        lines = [f"{name} {node} 0 pwl(0 0 {{ramp}} {{{value}}})" for name, node, value in names]
        lines.append(f"iiref vcc iref pwl(0 0 {{ramp}} {IREF})")
    else:
        lines = [f"{name} {node} 0 {{{value}}}" for name, node, value in names]
        lines.append(f"iiref vcc iref {IREF}")
    return "\n".join(lines)


# power-up from zero

# Newton from zero fails on the whole lane: its first iteration gives NaN, and gmin and
# source stepping stall on the latches, dividers and the PTAT core; at slow Newton fails
# from every guess. So every deck of these benches powers up from zero under uic with its
# signal sources static, and runs its stimulus in the same transient, shifted by
# SETTLE_TIME. The bias settles with a time constant of about 0.8 us: at tt the lane's vcc
# current is 10.6% short of its final 82.6 mA after 2 us and 0.06% short after 6 us.
SETTLE_TIME = 6e-6

# The logic holds every code at zero from its reset, so the DACs power up at code zero and
# get their codes once the bias has settled. Held from time zero, a large code sank its full
# current into a tap pair or error-latch emitter node as the DAC reference came up, while
# that node had floated near its base with the pair still off, and the 10 ns steps of the
# first attempt stopped there at fast (doc/failures/lane-block-power-up.md).
CODE_LOAD = SETTLE_TIME - 1e-6
CODE_EDGE = 1e-9

# With the clock static the error latch and L1 of phase 0 hold from the supply ramp on, and
# each could power up on its balanced point (the error latch at slow, L1 at fast with the
# 20 ns ramp). There it regenerated only once the sweep's edges shortened the steps, and the
# run stopped a few nanoseconds into the sweep. A bench current into one output of each
# stands for the mismatch and noise that decide them on the chip, and it is released with
# the codes' load, so that the latches only hold that state.
HELD_OUTPUTS = ("en", "d0n")
LATCH_START_CURRENT = 100e-6
LATCH_START = (30e-9, 40e-9)
LATCH_RELEASE = (CODE_LOAD, CODE_LOAD + 100e-9)


def latch_start_lines(nodes=HELD_OUTPUTS):
    """The start current into each node, from LATCH_START after the supply ramp until the release."""
    begin, full = LATCH_START
    release, end = LATCH_RELEASE
    wave = (f"pwl(0 0 {exact(begin)} 0 {exact(full)} {LATCH_START_CURRENT!r} "
            f"{exact(release)} {LATCH_START_CURRENT!r} {exact(end)} 0)")
    return "\n".join(f"istart_latch{index} {node} 0 {wave}" for index, node in enumerate(nodes))


# Supply ramp and largest step of each attempt, in order. A power-up can stop with
# "timestep too small" (seen in the converter's former followers, and in the fast lane
# after they went); another ramp or smaller steps carry it through. The third element is the
# length of an opening window paced by breakpoints every STARTUP_PACE.
LANE_POWER_UP_ATTEMPTS = ((1e-9, 10e-9, 0), (20e-9, 10e-9, 0), (20e-9, 1e-9, 0), (1e-9, 1e-9, 0))

# Block decks ramp their supplies over 20 ns first. At slow the clock deck stopped 0.70 ns
# into the 1 ns ramp, where the error latch's threshold and trim nodes rose at 3.5 V/ns,
# faster than vcc, as their common-base devices charged the DAC outputs. The later
# attempts stay for a deck that still stops: 1 ns steps over the opening 100 ns gave the
# same sweep within 0.1 uV of 1 ns steps over the whole 6 us, for a third of its CPU.
POWER_UP_ATTEMPTS = ((LANE_POWER_UP_ATTEMPTS[1], LANE_POWER_UP_ATTEMPTS[0], (20e-9, 10e-9, 100e-9))
                     + LANE_POWER_UP_ATTEMPTS[2:])
STARTUP_PACE = 1e-9


def exact(value):
    """A time in a deck at full precision: at a 2 us offset six digits lose picoseconds."""
    return repr(float(value))


# Sine pacing: the truncation error of an isolated 1 pF capacitor driven by a sine limits
# the step with no breakpoints. At 62 and 86 GHz the block decks took mean steps of 1.2 to
# 1.6 ps (3 ps at most). A pwl pacing source instead cuts the step to a tenth after each
# corner and restarts at first order there, which costs about four points a corner.

def pacing_lines(windows, frequencies):
    """Sine pacing nodes that are live only inside each (start, stop) window.

    Each window holds whole periods of every sine, so that the node leaves it at zero.
    """
    lines = []
    for window, (start, stop) in enumerate(windows):
        for index, frequency in enumerate(frequencies):
            periods = np.ceil((stop - start) * frequency)
            end = start + periods / frequency
            node = f"pace{window}_{index}"
            lines.append(f"bpace{window}_{index} {node} 0 v=sin({2 * np.pi * frequency!r}*(time-{exact(start)}))"
                         f"*u(time-{exact(start)})*u({exact(end)}-time)")
            lines.append(f"cpace{window}_{index} {node} 0 1p")
    return "\n".join(lines)


def run_from_power_up(ctx, name, text, stop, vectors="all", before_write="", pace=None, save=None,
                      paced=None, attempts=POWER_UP_ATTEMPTS):
    """Run a deck (its control section as {control}) from zero under uic and read it.

    The record starts 10 ns before the end of the power-up. Where an attempt stops, the
    next of `attempts` runs. The step limit holds for the whole run, so a
    transient measured after the power-up gets a pacing source whose corners, every
    `pace` seconds from the end of the power-up, are breakpoints, or with `paced` the
    sine pacing of pacing_lines from the end of the power-up to the stop, at those
    frequencies. `save` limits the vectors kept in memory.
    """
    if pace is not None:
        corners = np.arange(SETTLE_TIME, stop + pace / 2, pace)
        points = " ".join(f"{time:.9g} 0" for time in corners)
        text = text.replace(".control\n", f"vpace pace 0 pwl(0 0 {points})\nrpace pace 0 1k\n.control\n", 1)
    if paced is not None:
        lines = pacing_lines([(SETTLE_TIME, stop)], paced)
        text = text.replace(".control\n", f"{lines}\n.control\n", 1)
    keep = f"save {save}\n" if save else ""
    for ramp, step, opening in attempts:
        control = (f"set filetype=binary\n{keep}tran 1n {exact(stop)} {exact(SETTLE_TIME - 10e-9)} "
                   f"{step:.3g} uic\n{before_write}\nwrite {name}.raw {vectors}")
        deck = text.replace("{control}", control).replace("{ramp}", f"{ramp:.3g}")
        if opening:
            corners = np.arange(0.0, opening + STARTUP_PACE / 2, STARTUP_PACE)
            points = " ".join(f"{time:.9g} 0" for time in corners)
            deck = deck.replace(".control\n", f"vstartup startup 0 pwl({points})\nrstartup startup 0 1k\n"
                                ".control\n", 1)
        try:
            folder, _ = ctx.run(name, deck)
        except RuntimeError as error:
            # the simulator's own message stays in the step folder: a sign-off run reads
            # such lines in a bench's output as a failed run, though the next attempt may hold
            record = ctx.dir / name / "power_up_attempts.txt"
            with record.open("a") as handle:
                handle.write(f"ramp {ramp:.3g} s, step {step:.3g} s, opening {opening:.3g} s: {error}\n")
            print(f"{name}: power-up over {ramp * 1e9:g} ns with {step * 1e9:g} ns steps did not "
                  f"finish; next attempt (see {name}/power_up_attempts.txt)", file=sys.stderr)
            continue
        return rawfile.read(folder / f"{name}.raw")
    raise LaneError(f"{name}: no power-up point")


def run_plan(codes, figures, budget_codes):
    """Sampling phase, run length and threshold switch, from the budget and block delays.

    at_summer runs from the start of a bit at the transmitter to its sampling instant at
    the summer output. The budget gives the pulse peak from the middle of the bit.
    """
    peak = UI / 2 + budget_codes["peak_delay_ps"] * 1e-12 - budget_codes["channel_delay_ps"] * 1e-12
    peak += CHANNEL_DELAY + budget_codes["sample_ps"] * 1e-12
    at_summer = peak + figures["summer_delay_ps"] * 1e-12

    # L1 0 samples its aperture delay after the rising crossing of the buffered I clock,
    # and that instant falls on bit 0's sample at the summer output
    aperture = figures["l1_aperture_ps"] * 1e-12
    edge = TX_START + at_summer - aperture - figures["clock_delay_ps"] * 1e-12
    clock_delay = (edge - CLOCK_EDGE / 2) % (2 * UI)

    first = TX_START + at_summer + PREAMBLE_BITS * UI
    window = (first + STREAM_DELAY, first + STREAM_DELAY + STREAM_CYCLES * CYCLE)
    stop = window[1] + END_MARGIN
    bits = transmitter.prbs7(int(np.ceil((stop - TX_START) / UI)) + 8)
    half = int(round(((first + stop) / 2 - TX_START - at_summer) / UI))
    return {
        "bits": bits,
        "clock_delay": clock_delay,
        "at_summer": at_summer,
        "aperture": aperture,
        "first": first,
        "last": stop - 2 * UI,
        "window": window,
        "stop": stop,
        "dlev_switch": TX_START + at_summer + half * UI,
    }

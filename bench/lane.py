#!/usr/bin/env python3
"""piatrack-rx lane bench: block figures, codes, the transistor lane and its compare.

Under signoff it runs once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR;
by hand, `python3 bench/lane.py lane --corner tt --dir build/lane/tt` builds the same
header from the kit and reads the leaf cells from circuits/.
"""
import argparse
import json
import os
import pathlib
import sys

# one thread for numpy too: the benches share the machine's cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

# the budget and the channel generator live beside the benches
for _folder in ("bench", "budget", "channel"):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / _folder))

import budget  # noqa: E402
import ctle_ac  # noqa: E402
import kit  # noqa: E402
import lanecheck as lc  # noqa: E402
import make_channel  # noqa: E402
import model_params as mp  # noqa: E402
from lanebase import (  # noqa: E402
    BIAS_AND_DACS, BLOCK_SUPPLIES, CHANNEL_DELAY, CLOCK_CM_DROP, CLOCK_EDGE, CLOCK_SWING, CODE_EDGE, CODE_LOAD,
    CYCLE, LANE_POWER_UP_ATTEMPTS, LANE_SUPPLIES, PREAMBLE_BITS, SETTLE_TIME, STREAM_CYCLES, TX_START,
    LaneError, code_pin, code_sources, cpu_now, dc_transfer, dc_transfers, encode, exact, run_from_power_up,
    run_plan, supplies)
import rawfile  # noqa: E402
import summer_range  # noqa: E402
import transmitter  # noqa: E402

ROOT = kit.ROOT
UI = lc.UI
RATE = 1 / UI

SETTLE_AFTER_SWITCH = 2.0e-9
DECISION_MARGIN_V = 0.010
MIN_WORDS = 4
PAD_PERIODS = 4


# context

class Context:
    def __init__(self, corner, run_dir, header, netlist, vdd, vcc, temp, channel="specification"):
        self.corner = corner
        self.channel = channel
        self.dir = pathlib.Path(run_dir)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.vdd = vdd
        self.vcc = vcc
        self.temp = temp
        self.cpu = {}

    @classmethod
    def from_environment(cls):
        env = os.environ
        run_dir = pathlib.Path(env["SIGNOFF_DIR"])
        kit.prepare(run_dir, header=env["SIGNOFF_HEADER"])
        return cls(env["SIGNOFF_CORNER"], run_dir, run_dir / "header.spice",
                   env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VCC"]),
                   float(env["SIGNOFF_TEMP"]))

    @classmethod
    def by_hand(cls, corner, run_dir, channel="specification"):
        run_dir = pathlib.Path(run_dir)
        settings = kit.corner_settings(corner)
        header = kit.prepare(run_dir, settings)
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in kit.leaf_files()))
        return cls(corner, run_dir, header, netlist, settings["vdd"], settings["vcc"],
                   settings["temp"], channel)

    def step_dir(self, name):
        path = self.dir / name
        kit.prepare(path, header=self.header)
        return path

    def includes(self, top=False):
        lines = [f".include {self.dir / 'header.spice'}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {ROOT / 'circuits' / 'rx_lane.sp'}")
        return "\n".join(lines)

    def run(self, name, text):
        """Run one deck in its own folder, adding its CPU time to the step's."""
        folder = self.step_dir(name)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        log, cpu = kit.run_ngspice(deck, folder)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return folder, log


# IP check

def check_ip(ctx):
    text = ctx.netlist.read_text() + (ROOT / "circuits" / "rx_lane.sp").read_text()
    found = lc.behavioural_lines(text)
    if found:
        for number, block, line in found[:20]:
            print(f"behavioural element in {block}: {line}", file=sys.stderr)
        raise LaneError(f"{len(found)} behavioural or ideal elements inside the IP")


# codes from the budget on the transistor CTLE

def ctle_response(ctx):
    folder = ctx.step_dir("ctle_ac")
    ctx.cpu["ctle_ac"] = ctle_ac.run(folder, folder / "header.spice", [ctx.netlist])
    freq, gain, gain1 = ctle_ac.collect(folder)
    target = ctx.dir / f"ctle_ac_{ctx.corner}.npz"
    ctle_ac.write_npz(target, freq, gain, gain1, ctx.corner, ctle_ac.collect_noise(folder))
    return target


def equaliser_codes(ctx, ctle_file, figures, gate=True):
    """The budget on this run's CTLE response, with its noise and the summer's measured
    compression level. With gate, it raises when no code pair meets the budget's rules;
    without, it returns the best pair and the rules it breaks."""
    try:
        noise = mp.noise_table(ctle_file)
    except mp.ParameterError as error:
        raise LaneError(f"no noise for the budget: {error}") from error
    if "summer_compression_mv" not in figures:
        raise LaneError("the summer's compression level is not measured yet")
    start = cpu_now()
    try:
        codes = budget.run(ctx.corner, ctx.dir / "budget", ctle_file=ctle_file, noise_v=noise,
                           summer_linear_mv=figures["summer_compression_mv"], channel=ctx.channel)
    except ValueError as error:
        raise LaneError(f"budget: {error}") from error
    ctx.cpu["budget"] = cpu_now() - start
    if codes.get("rules_met") not in (True, False) or "rules_broken" not in codes:
        raise LaneError("budget: the codes do not say whether a pair meets its rules")
    if gate and not codes["rules_met"]:
        raise LaneError(rules_message(codes))
    return codes


def rules_message(codes):
    return (f"budget: no CTLE pair meets its rules; codes {codes.get('ctle1')} {codes.get('ctle2')} "
            f"break {', '.join(codes['rules_broken'])}")


# block figures that the lane needs

# dLev code for the threshold slope: mid-range, so that the threshold stays inside the
# sweep at the corner with the largest LSB
THRESHOLD_CODE = 16
PREAMPLIFIER = "v(xerr.pp)-v(xerr.pn)"

def slope_and_value(vin, out, at=0.05):
    gain = np.polyfit(vin[np.abs(vin) <= 0.02], out[np.abs(vin) <= 0.02], 1)[0]
    return gain, float(np.interp(at, vin, out))


def summer_figures(ctx):
    """Summer gain, compression, tap and threshold LSBs at the summer output, at this corner."""
    probe = "v(s0p)-v(s0n)"
    vin, base = dc_transfer(ctx, "summer_base", {}, probe)
    gain, base_at = slope_and_value(vin, base)
    figures = {"summer_gain": gain}
    for tap, code in (("tap1", 32), ("tap2", 32), ("tap3", 32)):
        vin, out = dc_transfer(ctx, f"summer_{tap}", {tap: code}, probe)
        shifted = float(np.interp(0.05, vin, out))
        figures[f"{tap}_lsb_mv"] = (base_at - shifted) / code * 1e3
    # the wide sweep at dLev 0 is also the error latch's threshold sweep at code 0
    span_in, (span_out, pre_zero) = dc_transfers(ctx, "summer_span", {}, [probe, PREAMPLIFIER],
                                                 span=0.3, points=121)
    figures["summer_limit_mv"] = mp.tanh_limit(span_in, span_out, gain) * 1e3

    # 10% compression, about the output at zero input
    try:
        level, _ = summer_range.compression_level(span_in, span_out - np.interp(0.0, span_in, span_out))
    except summer_range.RangeError as error:
        raise LaneError(f"summer compression: {error}") from error
    figures["summer_compression_mv"] = level * 1e3

    # threshold: the error latch's preamplifier output crosses zero at the threshold
    for code in (0, THRESHOLD_CODE):
        if code == 0:
            vin, pre = span_in, pre_zero
        else:
            vin, pre = dc_transfer(ctx, f"threshold_{code}", {"dlev": code}, PREAMPLIFIER,
                                   span=0.3, points=121)
        s0 = np.interp(vin, span_in, span_out)
        crossing = lc.crossings(s0, pre, rising=pre[-1] > pre[0])
        if crossing.size != 1:
            raise LaneError(f"error latch threshold at code {code}: {crossing.size} crossings")
        figures[f"threshold_{code}_mv"] = float(crossing[0]) * 1e3
    figures["dlev_lsb_mv"] = (figures[f"threshold_{THRESHOLD_CODE}_mv"] - figures["threshold_0_mv"]) / THRESHOLD_CODE
    for key in ("tap1_lsb_mv", "tap2_lsb_mv", "tap3_lsb_mv", "dlev_lsb_mv"):
        if not figures[key] > 0:
            raise LaneError(f"{key} = {figures[key]:.3f}: a positive code must cancel a positive cursor")
    return figures


# The trained threshold can lie above the summer's own output range, so its sweep lifts s0
# with h2 and h3 at full scale against the threshold's sign. Those two pairs see static
# L2 and L3 outputs here, so the lift is a constant shift and s0 stays monotonic.
LIFT_CODE = 63
DECISION_SPAN = 0.5
DECISION_POINTS = 161


def decision_point(ctx, code):
    """Decision point of the error latch at one dLev code, in mV at the summer output."""
    lift = -LIFT_CODE * int(np.sign(code))
    vin, (s0, pre) = dc_transfers(ctx, f"threshold_{code}_lifted",
                                  {"dlev": code, "tap2": lift, "tap3": lift},
                                  ["v(s0p)-v(s0n)", "v(xerr.pp)-v(xerr.pn)"],
                                  span=DECISION_SPAN, points=DECISION_POINTS)
    return {"threshold_code": int(code), "threshold_trained_mv": crossing_mv(s0, pre, code)}


def crossing_mv(s0, pre, code):
    """Summer output at which the preamplifier output crosses zero, exactly once."""
    s0 = np.asarray(s0, float)
    pre = np.asarray(pre, float)
    if s0.size < 5 or s0.shape != pre.shape or not np.all(np.isfinite(s0) & np.isfinite(pre)):
        raise LaneError(f"error latch sweep at code {code} is short or broken")
    # the summer saturates flat at the ends of the sweep, so the crossing is found along
    # the sweep and s0 read there, where it must still rise
    steps = np.arange(s0.size, dtype=float)
    crossing = lc.crossings(steps, pre, rising=pre[-1] > pre[0])
    if crossing.size != 1:
        raise LaneError(f"error latch threshold at code {code}: {crossing.size} crossings")
    below = int(crossing[0])
    if not s0[below + 1] > s0[below]:
        raise LaneError(f"error latch threshold at code {code} lies where the summer output is flat")
    return float(np.interp(crossing[0], steps, s0)) * 1e3


def clock_deck(ctx, stimulus=None):
    """Clock buffer, DFE core, retimers, error latch and subsampler with the lane's loads.

    The deck powers up with static sources; the clock starts 100 ps after the power-up
    and, unless another summer input is given, the summer step 400 ps after it.
    """
    if stimulus is None:
        stimulus = f"pulse(-0.1 0.1 {SETTLE_TIME + 400e-12!r} 15p 15p 1 2)"
    return f"""* clock buffer, summer and first latch timing
{ctx.includes()}
{supplies(True, BLOCK_SUPPLIES)}
{BIAS_AND_DACS}
{code_sources('t1', [f't1b{i}' for i in range(7)], 0)}
{code_sources('t2', [f't2b{i}' for i in range(7)], 0)}
{code_sources('t3', [f't3b{i}' for i in range(7)], 0)}
{code_sources('dl', [f'dlb{i}' for i in range(7)], 0)}
{clock_source('ck0p', 'ck0p', CLOCK_START, False)}
{clock_source('ck0n', 'ck0n', CLOCK_START, True)}
xck ck0p ck0n k0p k0n vbn vcc 0 clk_buffer
vstep inp inn {stimulus}
vcm inn vcc -0.25
xdfe inp inn 0 k0p k0n s0p s0n s1p s1n d0p d0n d1p d1n l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core
xl2_0 d0p d0n k0p k0n l2_0p l2_0n vbn vcc 0 cml_latch
xl3_0 l2_0p l2_0n k0n k0p l3_0p l3_0n vbn vcc 0 cml_latch
xl2_1 d1p d1n k0n k0p l2_1p l2_1n vbn vcc 0 cml_latch
xl3_1 l2_1p l2_1n k0p k0n l3_1p l3_1n vbn vcc 0 cml_latch
xerr s0p s0n k0n k0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch
xsub ep en k0p k0n k0p k0n clk250 rx_err vbn vcc vdd 0 err_subsampler
vclk250 clk250 0 0
.control
{{control}}
.endc
.end
"""


# bench clock start after the power-up; 2.0001e-06 s is exact in the clock source's format
CLOCK_START = SETTLE_TIME + 100e-12


def clock_figures(ctx):
    """Delay of the I clock buffer under the lane's clock load, and of the summer."""
    data = run_from_power_up(ctx, "clock", clock_deck(ctx), stop=SETTLE_TIME + 700e-12,
                             vectors="v(ck0p_s) v(ck0n_s) v(k0p) v(k0n) v(s0p) v(s0n) v(inp) v(inn)",
                             pace=2e-12)
    time = data["time"] - SETTLE_TIME
    # from the source EMF, as the lane's clock phase is set there
    source = lc.crossings(time, data["v(ck0p_s)"] - data["v(ck0n_s)"], rising=True)
    buffered = lc.crossings(time, data["v(k0p)"] - data["v(k0n)"], rising=True)
    source = source[source > 300e-12]
    if source.size == 0:
        raise LaneError("no clock edge after start-up")
    later = buffered[buffered > source[0]]
    if later.size == 0:
        raise LaneError("the clock buffer output does not switch")
    step_in = lc.crossings(time, data["v(inp)"] - data["v(inn)"], rising=True)
    step_out = lc.crossings(time, data["v(s0p)"] - data["v(s0n)"], rising=True)
    step_out = step_out[step_out > step_in[0]]
    if step_in.size != 1 or step_out.size == 0:
        raise LaneError("the summer step was not seen")
    return {"clock_delay_ps": float(later[0] - source[0]) * 1e12,
            "summer_delay_ps": float(step_out[0] - step_in[0]) * 1e12}


# L1 and error latch apertures from a vernier

# The summer input makes one transition a clock cycle, alternately up and down, each
# VERNIER_STEP later against its rising clock edge than the one before, so that the
# summer output's zero crossing walks through both latches' sampling instants. Every
# transition has a whole cycle to settle. The sweep starts 35 ps early because the error
# latch's preamplifier puts its instant about 15 ps ahead of the crossing.
VERNIER_FIRST = -35e-12
VERNIER_STEP = 1e-12
VERNIER_CYCLES = 46
VERNIER_LEAD = 4
VERNIER_LEVEL = 0.1
VERNIER_EDGE = 15e-12

# Sine pacing (mean step 1.3 ps) in place of breakpoints every 2 ps took 3,400 points
# instead of 11,000 and moved the aperture by 0.04 ps at tt and 0.11 ps at fast.
APERTURE_PACING = (62e9, 86e9)


def vernier_wave(first_crossing, summer_delay, cycles=VERNIER_CYCLES, first=VERNIER_FIRST,
                 step=VERNIER_STEP, level=VERNIER_LEVEL, edge=VERNIER_EDGE):
    """PWL of the summer input whose output crosses zero at first_crossing + n (2 UI + step)
    + first, alternately rising and falling, starting from -level."""
    corners = [(0.0, -level)]
    value = -level
    for cycle in range(cycles):
        middle = first_crossing + cycle * 2 * UI + first + cycle * step - summer_delay
        corners += [(middle - edge / 2, value), (middle + edge / 2, -value)]
        value = -value
    return "pwl(" + " ".join(f"{float(time)!r} {float(volts)!r}" for time, volts in corners) + ")"


def vernier_cycles(time, clock, summer, decision, start):
    """Per rising clock crossing after start that has a summer zero crossing within half a
    cycle: (summer crossing less clock crossing, summer rising, L1 decision).

    The decision is read 0.6 UI after the clock crossing, inside L1's hold half.
    """
    edges = lc.crossings(time, clock, rising=True)
    edges = edges[(edges > start) & (edges + 0.6 * UI < time[-1])]
    up = lc.crossings(time, summer, rising=True)
    down = lc.crossings(time, summer, rising=False)
    offsets, rising, decisions = [], [], []
    for edge in edges:
        near = [(value, direction) for values, direction in ((up, True), (down, False))
                for value in values[np.abs(values - edge) < UI]]
        if not near:
            continue
        if len(near) > 1:
            raise LaneError(f"{len(near)} summer crossings around the clock edge at {edge!r} s")
        offsets.append(near[0][0] - edge)
        rising.append(near[0][1])
        decisions.append(bool(lc.sample(time, decision, [edge + 0.6 * UI])[0] > 0))
    return np.array(offsets), np.array(rising, bool), np.array(decisions, bool)


MIN_EACH_SIDE = 3


def flip_offset(offsets, took_new):
    """Offset at which L1 stops taking the new level: the middle between the latest offset
    that it took and the earliest that it missed. Every earlier transition must be taken
    and every later one missed, with MIN_EACH_SIDE of each."""
    offsets = np.asarray(offsets, float)
    took_new = np.asarray(took_new, bool)
    if offsets.size != took_new.size or not np.all(np.isfinite(offsets)):
        raise LaneError("vernier offsets and decisions do not match")
    order = np.argsort(offsets)
    offsets, took_new = offsets[order], took_new[order]
    taken = np.count_nonzero(took_new)
    if taken < MIN_EACH_SIDE or offsets.size - taken < MIN_EACH_SIDE:
        raise LaneError(f"the vernier found no flip: {taken} of {offsets.size} transitions taken")
    if not np.all(took_new[:taken]) or np.any(took_new[taken:]):
        raise LaneError("the latch took a later transition and missed an earlier one")
    return float(offsets[taken - 1] + offsets[taken]) / 2


def aperture_from_cycles(offsets, rising, decisions):
    """A latch's aperture delay after the clock crossing, the mean of the rising and falling
    flips, so that its offset drops out."""
    offsets = np.asarray(offsets, float)
    rising = np.asarray(rising, bool)
    decisions = np.asarray(decisions, bool)
    flips = [flip_offset(offsets[rising == direction], decisions[rising == direction] == direction)
             for direction in (True, False)]
    return float(np.mean(flips)), flips


def aperture_figures(ctx, figures):
    """The aperture delays of L1 and the error latch at this corner, at the summer output."""
    clock_delay = figures["clock_delay_ps"] * 1e-12
    first_crossing = CLOCK_START + CLOCK_EDGE / 2 + clock_delay + VERNIER_LEAD * 2 * UI
    wave = vernier_wave(first_crossing, figures["summer_delay_ps"] * 1e-12)
    stop = first_crossing + (VERNIER_CYCLES + 1) * 2 * UI
    data = run_from_power_up(ctx, "aperture", clock_deck(ctx, wave), stop=stop,
                             vectors="v(k0p) v(k0n) v(s0p) v(s0n) v(d0p) v(d0n) v(ep) v(en)",
                             paced=APERTURE_PACING)
    result = {}
    # the error latch samples on the same edge at dLev 0, so one run gives both
    for latch, output in (("l1", "d0"), ("err", "e")):
        offsets, rising, decisions = vernier_cycles(
            data["time"], data["v(k0p)"] - data["v(k0n)"], data["v(s0p)"] - data["v(s0n)"],
            data[f"v({output}p)"] - data[f"v({output}n)"], first_crossing - UI)
        if offsets.size != VERNIER_CYCLES:
            raise LaneError(f"the vernier saw {offsets.size} of {VERNIER_CYCLES} transitions")
        aperture, (up, down) = aperture_from_cycles(offsets, rising, decisions)
        result.update({f"{latch}_aperture_ps": aperture * 1e12, f"{latch}_aperture_rising_ps": up * 1e12,
                       f"{latch}_aperture_falling_ps": down * 1e12})
    return result


# codes in DAC steps

def dac_codes(codes, figures):
    """Budget cursors (mV at the summer input) to DAC codes through the measured LSBs."""
    gain = figures["summer_gain"]
    result = {"ctle1": int(codes["ctle1"]), "ctle2": int(codes["ctle2"])}
    for tap in ("tap1", "tap2", "tap3"):
        key = tap.replace("tap", "h") + "_mv"
        result[tap] = int(np.clip(np.rint(codes[key] * gain / figures[f"{tap}_lsb_mv"]), -63, 63))
    result["dlev"] = int(np.clip(np.rint(codes["dlev_mv"] * gain / figures["dlev_lsb_mv"]), -63, 63))
    for trim in ("trim0", "trim1", "trime"):
        result[trim] = int(codes.get(trim, 0))
    return result


# the lane deck

def clock_source(name, node, delay, invert):
    """Bench clock referred to vcc, so that it follows the supply ramp; it holds its first
    level until `delay`."""
    low, high = -CLOCK_CM_DROP - CLOCK_SWING, -CLOCK_CM_DROP + CLOCK_SWING
    if invert:
        low, high = high, low
    wave = (f"pulse({low:.3f} {high:.3f} {exact(delay)} {CLOCK_EDGE} {CLOCK_EDGE} "
            f"{exact(UI - CLOCK_EDGE)} {exact(2 * UI)})")
    return f"v{name} {name}_s vcc {wave}\nr{name} {name}_s {node} 50"


def code_lines(name, stem, code, width=7, switch=None, later=None):
    """Code pins, zero until CODE_LOAD as after the logic's reset; with switch, the code
    changes to `later` at that time."""
    bits = encode(code) if width == 7 else [(code >> i) & 1 for i in range(width)]
    after = encode(later) if later is not None else bits
    lines = []
    for index in range(width):
        pin = f"{stem}{index}"
        if switch is None or bits[index] == after[index]:
            lines.append(f"v{name}{index} {pin} 0 {code_pin(bits[index])}")
        else:
            a, b = bits[index], after[index]
            lines.append(f"v{name}{index} {pin} 0 pwl(0 0 {exact(CODE_LOAD)} 0 {exact(CODE_LOAD + CODE_EDGE)} "
                         f"{{vdd*{a}}} {exact(switch)} {{vdd*{a}}} {exact(switch + 50e-12)} {{vdd*{b}}})")
    return "\n".join(lines)


SAVED = ["v(inp)", "v(inn)", "v(xlane.s0p)", "v(xlane.s0n)", "v(xlane.s1p)", "v(xlane.s1n)",
         "v(xlane.k0p)", "v(xlane.k0n)", "v(xlane.d0p)", "v(xlane.d0n)", "v(xlane.d1p)",
         "v(xlane.d1n)", "v(xlane.ep)", "v(xlane.en)"] + \
    [f"v(st{index})" for index in range(8)] + ["v(clk2g)", "v(clk250)", "v(clk125)", "v(rx_err)"] + \
    [f"v(q{stream}_{bit})" for stream in (0, 4) for bit in range(8)] + \
    ["v(xlane.l3_0p)", "v(xlane.l3_0n)", "v(xlane.l3_1p)", "v(xlane.l3_1n)", "v(xlane.k4p)",
     "v(xlane.k4n)", "i(vvcc)", "i(vvdd)", "i(vvddd)"]


# Pacing: the truncation error of two isolated capacitors driven by sines keeps the steps
# near 1.5 ps (3.1 ps in the longest 1%) once the stimulus starts, with no breakpoints.
# Breakpoints every 5 ps cut the step to a tenth after each and doubled the lane's CPU.
# Sines at 21.7 and 30.1 GHz (1.8 ps) took 19% fewer Newton iterations, but a whole tt
# lane then stopped 8.35 ns into the stimulus with the NaN in xc2cck.xq2 on a clk2g edge.
PACING = ((0, 31e9), (1, 43e9))

# Gear with second order needs about 2.6 times fewer Newton iterations a point than the
# trapezoidal rule on the lane (doc/lane.md has the figures of both).
INTEGRATION = ".option method=gear maxord=2"


# The transmitter holds half its swing through the power-up. With an idle one the data
# path's latches sit on their balanced point as their loop gain passes one, where a step of
# the integration grows their difference until an iterate goes NaN (slow, at about 0.5 us).
POWER_UP_LEVEL = 0.5

# The two dividers have no reset and, with their clocks static, power up on their balanced
# point, so the clk2g converter's pair sees no input. A bench current into each divider's
# slave output during the power-up gives both a defined state, and it is released long
# before the clocks start, so the dividers only hold that state. The converter's CMOS
# stages take a state of their own in the supply ramp, and this input must be large enough
# to force them over early and at once. At 40 uA (15 mV on the 375 ohm load) the fast
# corner's converter crept through its threshold and flipped at 217 ns, inside a 10 ns
# step, and the run stopped; 120 uA (45 mV) forces it within 200 ns at every corner.
DIVIDER_START_CURRENT = 120e-6
DIVIDER_START_NODES = ("xlane.k4dn", "xlane.k2dn")
DIVIDER_RELEASE = (SETTLE_TIME - 1e-6, SETTLE_TIME - 0.9e-6)


def divider_start_lines():
    release, end = DIVIDER_RELEASE
    wave = (f"pwl(0 0 {{ramp}} {DIVIDER_START_CURRENT!r} {exact(release)} {DIVIDER_START_CURRENT!r} "
            f"{exact(end)} 0)")
    return "\n".join(f"istart{index} {node} 0 {wave}" for index, node in enumerate(DIVIDER_START_NODES))


def lane_deck(ctx, codes, plan, integration=INTEGRATION):
    """The whole lane with its bench in one transient: the supplies ramp from zero with every
    signal source static (transmitter at half swing, clocks at their first level, dLev at
    zero), and
    the stimulus starts SETTLE_TIME later. No operating point is solved."""
    start = SETTLE_TIME
    tx = transmitter.netlist(transmitter.bit_levels(plan["bits"]), TX_START, outp="txp",
                             outn="txn", vct="vct", ref="0", delay=start, idle=POWER_UP_LEVEL)
    code_pins = [
        code_lines("c1", "ctle1_code", codes["ctle1"], width=3),
        code_lines("c2", "ctle2_code", codes["ctle2"], width=3),
        code_lines("t1", "tap1_", codes["tap1"]),
        code_lines("t2", "tap2_", codes["tap2"]),
        code_lines("t3", "tap3_", codes["tap3"]),
        code_lines("dl", "dlev", 0, switch=start + plan["dlev_switch"], later=codes["dlev"]),
        code_lines("r0", "trim0_", codes["trim0"]),
        code_lines("r1", "trim1_", codes["trim1"]),
        code_lines("re", "trime", codes["trime"]),
    ]
    ports = ["inp", "inn", "ck0p", "ck0n", "ck90p", "ck90n", "iref"]
    ports += [f"ctle1_code{i}" for i in range(3)] + [f"ctle2_code{i}" for i in range(3)]
    for stem in ("tap1_", "tap2_", "tap3_", "dlev", "trim0_", "trim1_", "trime"):
        ports += [f"{stem}{i}" for i in range(7)]
    ports += ["mute"] + [f"st{i}" for i in range(8)]
    ports += ["clk2g", "clk250", "clk125", "rx_err", "vct", "vcc", "vdd", "0"]
    deser = []
    for stream in range(8):
        if stream in (0, 4):
            outputs = " ".join(f"q{stream}_{bit}" for bit in range(8))
            deser.append(f"xdes{stream} st{stream} clk2g clk250 {outputs} vddd 0 cmos_deser18")
        else:
            deser.append(f"xcopy{stream} st{stream} clk2g vddc 0 cmos_deser18_input")
    pacing = "\n".join(f"vpace{index} pace{index} 0 sin(0 1 {frequency:.6g} {exact(start)})\n"
                        f"cpace{index} pace{index} 0 1p" for index, frequency in PACING)
    return f"""* piatrack-rx lane, {ctx.corner}, PRBS7 at 16 Gb/s through the channel
{ctx.includes(top=True)}
.include {ROOT / 'channel' / 'channel.sp'}
{integration}

* supplies; the two full deserialisers and the six input-stage copies have their own
{supplies(True, LANE_SUPPLIES)}

* transmitter and channel
{tx}xchannel txp txn inp inn 0 channel delay={CHANNEL_DELAY}

* half-rate I and Q clocks, sampling phase from the budget and block delays
{clock_source('ck0p', 'ck0p', start + plan['clock_delay'], False)}
{clock_source('ck0n', 'ck0n', start + plan['clock_delay'], True)}
{clock_source('ck90p', 'ck90p', start + plan['clock_delay'] + UI / 2, False)}
{clock_source('ck90n', 'ck90n', start + plan['clock_delay'] + UI / 2, True)}

* pacing nodes, isolated
{pacing}

* divider start, off before the clocks start
{divider_start_lines()}

* codes
{chr(10).join(code_pins)}
vmute mute 0 0

xlane {' '.join(ports)} rx_lane

* deserialisers
{chr(10).join(deser)}

.control
{{control}}
.endc
.end
"""



def run_lane(ctx, codes, plan, integration=INTEGRATION):
    """Power-up and bit stream in one transient; times come back from the stimulus start.

    The lane keeps its own attempts: its power-ups have stopped as late as 496 ns, past
    the opening window of the block decks' extra attempt."""
    data = run_from_power_up(ctx, "lane", lane_deck(ctx, codes, plan, integration),
                             stop=SETTLE_TIME + plan["stop"], vectors=" ".join(SAVED),
                             save=" ".join(SAVED), attempts=LANE_POWER_UP_ATTEMPTS)
    return from_stimulus(data)


def from_stimulus(data):
    data["time"] = data["time"] - SETTLE_TIME
    return data


# measurements on the lane waveforms

def bit_index(plan, instants):
    """Index of the transmitted bit that sits at the summer at each instant."""
    return np.rint((np.asarray(instants) - TX_START - plan["at_summer"]) / UI).astype(int)


def measure(ctx, plan, codes, figures, data):
    time = data["time"]
    bits = plan["bits"]
    results = {}

    def diff(name):
        return data[f"v(xlane.{name}p)"] - data[f"v(xlane.{name}n)"]

    clock = diff("k0")
    rising = lc.crossings(time, clock, rising=True)
    falling = lc.crossings(time, clock, rising=False)
    first, last = plan["first"], plan["last"]
    rising = rising[(rising > first) & (rising < last)]
    falling = falling[(falling > first) & (falling < last)]

    # L1 decisions, held half a UI after their edge, labelled by the bit at L1's sampling
    # instant, its aperture delay after the clock crossing
    hold = 0.6 * UI
    d0 = lc.bits_at(time, diff("d0"), rising + hold)
    d1 = lc.bits_at(time, diff("d1"), falling + hold)
    instants0 = rising + plan["aperture"]
    instants1 = falling + plan["aperture"]
    index0 = bit_index(plan, instants0)
    index1 = bit_index(plan, instants1)
    results["l1_errors"] = int(np.count_nonzero(d0 != bits[index0]) +
                               np.count_nonzero(d1 != bits[index1]))

    # eye at the summer outputs at those instants, labelled by the sent bits
    h0, w0 = lc.eye(time, diff("s0"), instants0, bits[index0])
    h1, w1 = lc.eye(time, diff("s1"), instants1, bits[index1])
    results["eye_height_mv"] = min(h0, h1) * 1e3
    results["eye_width_ui"] = min(w0, w1)

    # first demultiplexer stage of each phase: a one-UI change of the streams' order is a
    # capture failure there, so its margins are printed at every corner
    for phase in (0, 1):
        setup_s, hold_s = lc.capture_margins(time, diff(f"l3_{phase}"), diff("k4"), first, last)
        results[f"phase{phase}_setup_ps"] = setup_s * 1e12
        results[f"phase{phase}_hold_ps"] = hold_s * 1e12

    # all eight streams at the deserialiser's own sampling edge, the falling edge of clk2g
    level = ctx.vdd / 2
    edges = lc.crossings(time, data["v(clk2g)"], rising=False, level=level)
    window = edges[(edges > plan["window"][0]) & (edges <= plan["window"][1])]
    if window.size < STREAM_CYCLES - 1:
        raise LaneError(f"only {window.size} clk2g edges in the compared window")
    streams = [lc.bits_at(time, data[f"v(st{index})"] - level, window) for index in range(8)]
    line = lc.interleave(streams)
    period = bits[:127]
    offset, line_errors = lc.align(line, period)
    margins = []
    for index in range(8):
        changes = np.concatenate([lc.crossings(time, data[f"v(st{index})"], rising=edge, level=level)
                                  for edge in (True, False)])
        if changes.size == 0:
            raise LaneError(f"stream {index} never changes")
        margins.append(np.min(np.abs(window[:, None] - changes[None, :])))
    results["stream_margin_ps"] = float(min(margins)) * 1e12

    # the two transistor deserialisers, read 2 ns after each falling edge of clk250; a word
    # holds bits of the 16 cycles before its launch, so one launched 6 ns into the window
    # starts no earlier than 4 cycles ahead of it
    launch = lc.crossings(time, data["v(clk250)"], rising=False, level=level)
    launch = launch[(launch > window[0] + 6e-9) & (launch + 2e-9 < time[-1])]
    if launch.size < MIN_WORDS:
        raise LaneError(f"{launch.size} deserialised words in the window, {MIN_WORDS} needed")
    words = {stream: np.array([lc.bits_at(time, data[f"v(q{stream}_{bit})"] - level, launch + 2e-9)
                               for bit in range(8)]).T.reshape(-1)
             for stream in (0, 4)}
    first_cycle = -8
    deser_errors, deser_bits = lc.deserialiser_errors(words, period, offset, first_cycle, window.size)
    results["stream_errors"] = line_errors
    results["deser_errors"] = deser_errors
    results["bit_errors"] = line_errors + deser_errors
    results["bits_compared"] = int(line.size)
    results["deser_bits_compared"] = deser_bits

    # error path: zero threshold, then the trained dLev
    error = diff("e")
    summer = diff("s0")
    e_bits = lc.bits_at(time, error, rising + hold)
    s_values = lc.sample(time, summer, rising)
    s_at_err = lc.sample(time, summer, rising + figures["err_aperture_ps"] * 1e-12)
    switch = plan["dlev_switch"]
    first_half = (rising < switch - 0.2e-9)
    second_half = (rising > switch + SETTLE_AFTER_SWITCH)
    clear = np.abs(s_values) > DECISION_MARGIN_V
    results["err_zero_threshold_mismatches"] = int(np.count_nonzero(
        (e_bits != d0) & first_half & clear))
    if figures["threshold_code"] != codes["dlev"]:
        raise LaneError(f"decision point measured at dLev {figures['threshold_code']}, "
                        f"the lane runs {codes['dlev']}")
    threshold = figures["threshold_trained_mv"] * 1e-3
    # against the summer at the error latch's own sampling instant
    clear2 = np.abs(s_at_err - threshold) > DECISION_MARGIN_V
    expected = (s_at_err > threshold).astype(np.int8)
    results["err_threshold_mismatches"] = int(np.count_nonzero(
        (e_bits != expected) & second_half & clear2))
    results["err_threshold_samples"] = int(np.count_nonzero(second_half & clear2))

    # supplies and pads over the compared window
    vcc_power = -lc.mean_over(time, data["i(vvcc)"], first, last) * ctx.vcc
    vdd_power = -lc.mean_over(time, data["i(vvdd)"], first, last) * ctx.vdd
    deser_power = -lc.mean_over(time, data["i(vvddd)"], first, last) * ctx.vdd * 4
    results["energy_pj"] = lc.energy_pj(vcc_power + vdd_power + deser_power, RATE)
    results["vcc_ma"] = vcc_power / ctx.vcc * 1e3
    results["vdd_ma"] = (vdd_power + deser_power) / ctx.vdd * 1e3
    # whole PRBS7 periods, so that the pattern's own imbalance is one bit in 127
    pads = data["v(inp)"] - data["v(inn)"]
    span = PAD_PERIODS * 127 * UI
    if last - span < first:
        raise LaneError("the compared window is shorter than the pad-mean window")
    results["pad_mean_abs_mv"] = abs(lc.mean_over(time, pads, last - span, last)) * 1e3
    results["latency_offset"] = offset
    return results


def eye_plot(path, ctx, plan, data):
    """Both summer outputs folded over two UI on L1's sampling instants (clock crossing
    plus aperture)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data["time"]
    clock = data["v(xlane.k0p)"] - data["v(xlane.k0n)"]
    grid = np.arange(-UI, UI, 0.5e-12)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for phase, rising in ((0, True), (1, False)):
        instants = lc.crossings(time, clock, rising=rising) + plan["aperture"]
        instants = instants[(instants > plan["first"]) & (instants < plan["last"] - UI)]
        summer = data[f"v(xlane.s{phase}p)"] - data[f"v(xlane.s{phase}n)"]
        for instant in instants:
            axes.plot(grid * 1e12, np.interp(instant + grid, time, summer) * 1e3,
                      color=("tab:blue", "tab:orange")[phase], linewidth=0.3, alpha=0.4)
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("time from L1's sampling instant (ps)")
    axes.set_ylabel("summer output (mV)")
    axes.set_title(f"DFE summer eye, both phases, {ctx.corner}, schematic\n"
                   f"PRBS7 at 16 Gb/s, lane bench (bench/lane.py)", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# model runs

MODEL_SEED = 1


def model_parameters(ctx, budget_codes, ctle_file, figures, temperatures=True):
    """Write the model's parameter file for this corner into the run folder and print its
    main figures; returns its path."""
    start = cpu_now()
    entries, summary = mp.extract(ctx, budget_codes, ctle_file, figures, temperatures)
    path = ctx.dir / "model_params.txt"
    comments = [f"piatrack-rx model parameters, corner {ctx.corner}, "
                "from the block benches of bench/lane.py (schematic)"]
    if not temperatures:
        comments.append("summer step and front end not run at -40 and 105 C: "
                        "their cold and hot entries repeat the corner's")
    mp.write_parameters(path, entries, comments)
    ctx.cpu["model_parameters"] = cpu_now() - start
    print(f"param_h0_mv = {summary['h0_mv']:.4g}")
    print(f"param_summer_gain = {summary['summer_gain']:.4g}")
    print(f"param_h0_ctle_mv = {summary['h0_ctle_mv']:.4g}")
    print(f"param_summer_limit_mv = {summary['summer_limit_mv']:.4g}")
    print(f"param_summer_max_mv = {summary['summer_max_mv']:.4g}")
    print(f"param_summer_delay_ps = {summary['summer_delay_ps']:.4g}")
    print(f"param_ctle_gain = {summary['ctle_gain']:.4g}")
    print(f"param_ctle_limit_mv = {summary['ctle_limit_mv']:.4g}")
    print(f"param_summer_tail = {summary['summer_tail']:.4g}")
    print(f"param_summer_tail_ns = {summary['summer_tail_ns']:.4g}")
    mean, lowest, highest = summary["h1_share"]
    print(f"param_h1_share = {mean:.4g}")
    print(f"param_h1_share_lowest = {lowest:.4g}")
    print(f"param_h1_share_highest = {highest:.4g}")
    for slicer, value in zip(("trim0", "trim1", "trime"), summary["trim_lsb_mv"]):
        print(f"param_{slicer}_lsb_mv = {value:.4g}")
    for slicer, value in zip(("l1_0", "l1_1", "error"), summary["offset_mv"]):
        print(f"param_offset_{slicer}_mv = {value:.4g}")
    for slicer, value in zip(("l1_0", "l1_1", "error"), summary["offset_tc_uv_per_k"]):
        print(f"param_offset_tc_{slicer}_uv_per_k = {value:.4g}")
    for key in ("gain_tc", "gain_vc", "tap1_tc", "tap1_vc", "tap2_tc", "tap2_vc", "tap3_tc", "tap3_vc",
                "dlev_tc", "dlev_vc", "trim_tc", "pulse_tc", "pulse_vc"):
        print(f"param_{key} = {summary[key]:.4g}")
    print(f"param_dlev_lsb_out_mv = {summary['dlev_lsb_out_mv']:.4g}")
    for label in ("cold", "hot"):
        print(f"param_summer_delay_{label}_ps = {summary[f'summer_delay_{label}_ps']:.4g}")
        print(f"param_h0_{label}_mv = {summary[f'h0_{label}_mv']:.4g}")
        print(f"param_ctle_gain_{label} = {summary[f'ctle_gain_{label}']:.4g}")
        print(f"param_ctle_limit_{label}_mv = {summary[f'ctle_limit_{label}_mv']:.4g}")
    print(f"param_summer_step_delay_ps = {summary['summer_step_delay_ps']:.4g}")
    print(f"param_clock_noise_mv = {summary['clock_noise_mv']:.4g}")
    print(f"param_clock_slope_mv_per_ps = {summary['clock_slope_mv_per_ps']:.4g}")
    print(f"param_phase1_delay_ps = {summary['phase1_delay_ps']:.4g}")
    print(f"noise_mv = {summary['noise_mv']:.4g}")
    print(f"jitter_ps = {summary['jitter_ps']:.4g}")
    return path


MODEL_FIGURES = ("training_us", "prbs31_errors", "prbs31_bits")


def model_bench(ctx):
    """Parameters from the blocks, then training and the temperature and supply ramp.

    The bench trains and reports its margins even where no CTLE pair meets the budget's
    rules, taking the budget's best pair for its sampling instant. On the specification's
    channel such a run then fails, because the lane could not start from those codes.
    """
    check_ip(ctx)
    ctle_file = ctle_response(ctx)
    figures = summer_figures(ctx)
    budget_codes = equaliser_codes(ctx, ctle_file, figures, gate=False)
    if not budget_codes["rules_met"]:
        print(f"{rules_message(budget_codes)}; the model trains on", file=sys.stderr)
    parameters = model_parameters(ctx, budget_codes, ctle_file, figures)

    trained, cpu, output = mp.run_model(parameters, "train", MODEL_SEED)
    (ctx.dir / "model_train.log").write_text(output)
    ctx.cpu["model_train"] = cpu
    ramp, cpu, output = mp.run_model(parameters, "ramp", MODEL_SEED)
    (ctx.dir / "model_ramp.log").write_text(output)
    ctx.cpu["model_ramp"] = cpu
    for key in MODEL_FIGURES:
        if key not in trained:
            raise LaneError(f"the model's train scenario printed no {key}")
        print(f"{key} = {trained[key]:.6g}")
    for key in ("tracking_margin_pct", "trained_margin_mv", "worst_margin_mv"):
        if key not in ramp:
            raise LaneError(f"the model's ramp scenario printed no {key}")
        print(f"{key} = {ramp[key]:.6g}")
    for key in ("inner_eye_mv", "margin_mv", "sigma_mv", "noise_mv", "jitter_ps"):
        if key in trained:
            print(f"train_{key} = {trained[key]:.6g}")
    for name in CODE_NAMES:
        if f"code_{name}" in trained:
            print(f"code_{name} = {int(trained[f'code_{name}'])}")
    for key, value in dac_codes(budget_codes, figures).items():
        print(f"budget_code_{key} = {value}")
    for scenario, figures_of in (("train", trained), ("ramp", ramp)):
        for key in ("ui_simulated", "ui_per_s"):
            if key in figures_of:
                print(f"model_{scenario}_{key} = {figures_of[key]:.6g}")
    print(f"budget_rules_met = {int(budget_codes['rules_met'])}")
    print(f"budget_pairs_meeting_rules = {budget_codes.get('pairs_meeting_rules', 0)}")
    for rule in budget_codes["rules_broken"]:
        print(f"budget rule broken: {rule}")
    for step, cpu in ctx.cpu.items():
        print(f"cpu_{step}_s = {cpu:.1f}")
    if not budget_codes["rules_met"] and ctx.channel == "specification":
        raise LaneError(rules_message(budget_codes))
    return 0


CODE_NAMES = ("ctle1", "ctle2", "tap1", "tap2", "tap3", "dlev", "trim0", "trim1", "trime")


def logic_codes(parameters):
    """Codes that the logic found in the model's train scenario, as DAC codes."""
    trained, cpu, output = mp.run_model(parameters, "train", MODEL_SEED)
    missing = [name for name in CODE_NAMES if f"code_{name}" not in trained]
    if missing:
        raise LaneError(f"the model's train scenario printed no code for {', '.join(missing)}")
    return {name: int(trained[f"code_{name}"]) for name in CODE_NAMES}, cpu, output


def lane_codes(ctx, budget_codes, ctle_file, figures):
    """The model's parameters at this corner and the codes that the logic trains on it.

    A model that cannot be built or trained stops the bench.
    """
    parameters = model_parameters(ctx, budget_codes, ctle_file, figures, False)
    codes, cpu, output = logic_codes(parameters)
    (ctx.dir / "model_train.log").write_text(output)
    ctx.cpu["model_train"] = cpu
    return parameters, codes


def model_eye(ctx, parameters, codes, eye_height_mv):
    """The model's inner eye at the lane's codes against the transistor eye, in %.

    The comparison is printed only when the eye scenario ran; the row stays open otherwise.
    """
    try:
        code_file = ctx.dir / "lane_codes.txt"
        mp.write_codes(code_file, {name: codes[name] for name in CODE_NAMES})
        result, cpu, output = mp.run_model(parameters, "eye", MODEL_SEED, codes=code_file)
        (ctx.dir / "model_eye.log").write_text(output)
        ctx.cpu["model_eye"] = cpu
        if "inner_eye_mv" not in result:
            raise LaneError("the model's eye scenario printed no inner_eye_mv")
    except (mp.ParameterError, RuntimeError) as error:
        print(f"model eye not compared: {error}", file=sys.stderr)
        print("model eye: not run")
        return
    print(f"model_inner_eye_mv = {result['inner_eye_mv']:.6g}")
    print(f"model_eye_error_pct = {mp.eye_error_pct(result['inner_eye_mv'], eye_height_mv):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="piatrack-rx lane and model benches")
    parser.add_argument("mode", choices=["lane", "model"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the waveforms of an earlier run in --dir again, by hand")
    parser.add_argument("--trapezoidal", action="store_true",
                        help="run the lane transient with the trapezoidal rule, for comparison by hand")
    parser.add_argument("--channel", default="specification", choices=list(make_channel.VARIANTS),
                        help="model bench by hand on another channel of the generator")
    args = parser.parse_args(argv)
    if args.channel != "specification" and (args.mode != "model" or "SIGNOFF_DIR" in os.environ):
        parser.error("only the model bench by hand runs on another channel")

    if "SIGNOFF_DIR" in os.environ:
        ctx = Context.from_environment()
    else:
        part = "lane" if args.mode == "lane" else "model_params"
        run_dir = pathlib.Path(args.dir).resolve() if args.dir else ROOT / "build" / part / args.corner
        ctx = Context.by_hand(args.corner, run_dir, args.channel)
        if args.measure_only:
            return measure_again(ctx)
    if args.mode == "model":
        return model_bench(ctx)

    check_ip(ctx)
    ctle_file = ctle_response(ctx)
    figures = summer_figures(ctx)
    budget_codes = equaliser_codes(ctx, ctle_file, figures)
    figures.update(clock_figures(ctx))
    figures.update(aperture_figures(ctx, figures))
    parameters, codes = lane_codes(ctx, budget_codes, ctle_file, figures)
    figures.update(decision_point(ctx, codes["dlev"]))
    for key, value in dac_codes(budget_codes, figures).items():
        print(f"budget_code_{key} = {value}")
    plan = run_plan(codes, figures, budget_codes)
    (ctx.dir / "lane_codes.json").write_text(json.dumps(
        {"codes": codes, "figures": figures, "clock_delay_ps": plan["clock_delay"] * 1e12,
         "at_summer_ps": plan["at_summer"] * 1e12}, indent=2))
    for key, value in figures.items():
        print(f"block_{key} = {value:.4g}")
    for key, value in codes.items():
        print(f"code_{key} = {value}")
    print(f"clock_phase_ps = {plan['clock_delay'] * 1e12:.2f}")

    integration = "" if args.trapezoidal else INTEGRATION
    results = report(ctx, plan, codes, figures, run_lane(ctx, codes, plan, integration))
    model_eye(ctx, parameters, codes, results["eye_height_mv"])
    for step, cpu in ctx.cpu.items():
        print(f"cpu_{step}_s = {cpu:.1f}")
    print(f"lane_cpu_per_bit_s = {ctx.cpu['lane'] / results['bits_compared']:.3g}")
    return 0


def report(ctx, plan, codes, figures, data):
    results = measure(ctx, plan, codes, figures, data)
    eye_plot(ctx.dir / "eye.png", ctx, plan, data)
    for key, value in results.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return results


def measure_again(ctx):
    saved = json.loads((ctx.dir / "lane_codes.json").read_text())
    budget_codes = json.loads((ctx.dir / "budget" / f"codes_{ctx.corner}.json").read_text())
    plan = run_plan(saved["codes"], saved["figures"], budget_codes)
    report(ctx, plan, saved["codes"], saved["figures"],
           from_stimulus(rawfile.read(ctx.dir / "lane" / "lane.raw")))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, lc.MeasurementError, rawfile.RawError, RuntimeError, KeyError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Writes bench/offset.sp, the slicer offset bench, and holds its timing plan."""
import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "offset.sp"

# bench clock: one search step a period for each slicer; time between edges costs
# few time points, so the half period is long enough for the trim to settle
PERIOD = 3e-9
CLOCK_EDGE = 15e-12
STOP_LEAD = 2e-12
CLOCK_SWING = 0.15
CLOCK_CM_DROP = 0.3
FIRST_EDGE = 1e-9
# bit lines, mute and pad EMF follow their altered sources through this RC
SMOOTH_R = 1e3
SMOOTH_C = 20e-15
# pad EMF, mute and the held clock's one edge need no fast edge, and a slow one takes
# fewer time points
PAD_SMOOTH_R = 5e3
MUTE_SMOOTH_R = 10e3
HOLD_SMOOTH_R = 5e3

RAMP = 20e-9
IREF = 100e-6
# vbn is within 0.4% of its final value after 2 us (tt sample 1)
SETTLE = 2e-6

# A latch remembers a run of equal decisions through the heating of its hold pair
# (about 5 ns), so a threshold is read only after this many equal decisions, which the
# logic's majority also counts. At 3 ns a period the run lasts 96 ns, longer than the
# 72 ns that the logic dwells on an L1 code.
DWELL = 32
# majorities kept from the flip on, and the rounding of their mean
DITHER = 64
FULL_CODE = 63
# each slicer: dwell, walk over the range, dwell, walk back; or the whole dithered
# search; the error latch after L1 0
MAX_PERIODS = 2 * (2 * DWELL + 4 * (FULL_CODE + 2) + DITHER)

# mission windows: one pad EMF level a slot, read at the end of the slot; flat time
# is cheap, and the track pairs' heating lags each level by a few nanoseconds. A slot
# is a whole number of half periods, which keeps its stops clear of clock breakpoints.
LEVEL = 3e-9
CODE_SETTLE_SLOTS = 5
READ_LEAD = 50e-12
MUTE_RELEASE = 6e-9
# pad EMF per volt at the summer input (tt, nominal devices); it only places levels
PAD_PER_SUMMER = 4.08
# track gain used for the first step of a trip search, per volt at the summer input
GUESS_GAIN = {"l1_0": 3.8, "l1_1": 3.7, "error": 1.5}
# a trip search stops once it has both sides and a level this close, at the summer input
CLOSE = 0.0015
MAX_STEP = 0.03
# Until the crossing is bracketed, steps overshoot the guessed gain and are never
# smaller than LEAST_STEP, because the track output creeps back towards its old value
# for several nanoseconds after each level (heating of the track pair).
OVERSHOOT = 1.5
LEAST_STEP = 0.001
# a step larger than BIG_MOVE gets BIG_MOVE_SLOTS more slots to settle, because after
# a 30 mV step the track output of tt sample 3 still moved by 7 mV in 6 ns
BIG_MOVE = 0.004
BIG_MOVE_SLOTS = 2
MAX_LEVELS = 7
# first level of each window, summer input in volts; the range windows start near a
# step of 1 mV a code
WINDOWS = {"final": 0.0, "up": 0.06, "down": -0.06}

SLICERS = ("l1_0", "l1_1", "error")
PROBES = {"l1_0": ("d0p", "d0n"), "l1_1": ("d1p", "d1n"), "error": ("ep", "en")}
BIT_STEMS = {"l1_0": "ta", "l1_1": "tb", "error": "te"}
# L1 1 decides on the falling edge of ck0, L1 0 and the error latch on the rising one
GROUP = {"l1_0": "rise", "l1_1": "fall", "error": "rise"}
# window passes: the clock is held high while L1 1 tracks, then low
PASSES = (("high", ("l1_1",)), ("low", ("l1_0", "error")))


def read_time(period, group):
    """A held decision is read where its hold phase ends, at the start of the next
    clock edge, and the new code follows at once, for the whole track phase to settle.
    A stop restarts ngspice's steps from a small one, so a stop at an edge that needs
    small steps anyway costs the least. A stop on the edge's own breakpoint fired again
    on resume, so it comes STOP_LEAD earlier. The decision was made at the edge before,
    in the given period."""
    start = SETTLE + period * PERIOD - CLOCK_EDGE / 2 - STOP_LEAD
    return start + (PERIOD / 2 if group == "rise" else PERIOD)


def windows_start(last_period):
    """Start of the window slots after the search loop ended with period = last_period,
    at the stop that holds the clock and releases mute. The disabled clock source
    still sets breakpoints at its edges, and a stop 8 ps after one of them was missed,
    so the slots sit a quarter period away from them."""
    return read_time(last_period, "rise") + MUTE_RELEASE + PERIOD / 4


def level_read(start, slot):
    return start + (slot + 1) * LEVEL - READ_LEAD


def bits(code):
    magnitude = abs(int(code))
    if magnitude > FULL_CODE:
        raise ValueError(f"code {code} is outside the 6-bit range")
    return [(magnitude >> index) & 1 for index in range(6)] + [1 if code < 0 else 0]


def smoothed(name, node, resistance=SMOOTH_R):
    """A DC source that .control alters, and the RC that turns its steps into edges."""
    return (f"v{name} {node}_s 0 dc 0\n"
            f"r{name} {node}_s {node} {resistance:g}\n"
            f"c{name} {node} 0 {SMOOTH_C:g}")


def code_lines(slicer, code_var):
    """nutmeg: drive a slicer's seven bit lines from the vector code_var."""
    stem = BIT_STEMS[slicer]
    lines = [f"let magnitude = abs({code_var})"]
    for index in range(6):
        lines.append(f"let bit = floor(magnitude/{2 ** index}) - 2*floor(magnitude/{2 ** (index + 1)})")
        lines.append(f"alter v{stem}{index} dc = $&bit")
    lines.append(f"let bit = {code_var} lt 0")
    lines.append(f"alter v{stem}6 dc = $&bit")
    return lines


def decision_lines(slicer):
    positive, negative = PROBES[slicer]
    return ["let last = length(time) - 1",
            f"let held = v({positive})[last] - v({negative})[last]",
            "let one = held gt 0"]


SHORT = {"l1_0": "a", "l1_1": "b", "error": "e"}

# search states of a slicer
WAIT, DWELL_ZERO, WALK, DWELL_FLIP, WALK_BACK, DITHERING, DONE = range(7)


def move_lines(short, slicer):
    """Step the code one code against the present decision; a step past full code
    ends the search with cal_fail at the code it has."""
    code = f"code_{short}"
    lines = [f"if ((one eq 1) and ({code} eq {FULL_CODE})) or ((one eq 0) and ({code} eq {-FULL_CODE}))",
             f"  let fail_{short} = 1",
             f"  let state_{short} = {DONE}",
             f"  let kept_{short} = {code}",
             "else",
             f"  let {code} = {code} + 2*one - 1"]
    lines += ["  " + line for line in code_lines(slicer, code)]
    lines += ["end"]
    return lines


def kept_lines(short):
    """The logic's dithered search run on the two thresholds that the walks found:
    after a majority of ones the next code decides a one below up_S, after zeros at or
    below low_S. It keeps the mean of DITHER codes from the flip on, rounded half up."""
    return [f"let k = 0", "let m = init_" + short, "let p = -1", "let counted = 0", "let total = 0",
            "let going = 1",
            "while going eq 1",
            "  if p eq 1",
            f"    let m = k lt up_{short}",
            "  end",
            "  if p eq 0",
            f"    let m = k le low_{short}",
            "  end",
            "  if counted gt 0",
            "    let counted = counted + 1",
            "    let total = total + k",
            "  end",
            "  if (counted eq 0) and (p ge 0) and (m ne p)",
            "    let counted = 1",
            "    let total = k",
            "  end",
            f"  if counted ge {DITHER}",
            "    let going = 0",
            f"    let kept_{short} = floor((total + {DITHER // 2})/{DITHER})",
            f"  else",
            f"    if ((m eq 1) and (k eq {FULL_CODE})) or ((m eq 0) and (k eq {-FULL_CODE}))",
            "      let going = 0",
            f"      let fail_{short} = 1",
            f"      let kept_{short} = k",
            "    end",
            "    let p = m",
            "    let k = k + 2*m - 1",
            "  end",
            "end"]


def step_lines(slicer):
    """One decision of a slicer and the search state it drives.

    Short way: a run of DWELL equal decisions at code 0, a walk against the decision
    to the first change (the logic's flip), a run of DWELL at that code, and a walk
    back to the next change. The walks give the code where a one turns to a zero after
    a run of ones (up_S) and where a zero turns to a one after a run of zeros (low_S);
    the dithered search is then applied to them (kept_lines).

    full_search=1: the logic's dithered search itself, one decision a majority."""
    short = SHORT[slicer]
    code, state, run, sign = (f"{name}_{short}" for name in ("code", "state", "run", "sign"))
    lines = decision_lines(slicer)
    lines += [f"let changed = ({run} gt 0) and (one ne {sign})",
              f"if ({run} eq 0) or (changed eq 1)",
              f"  let {run} = 1",
              f"  let {sign} = one",
              "else",
              f"  let {run} = {run} + 1",
              "end",
              f"echo offset_step {slicer} $&period $&{code} $&one $&{state}",
              f"if {state} eq {DWELL_ZERO}",
              f"  if {run} ge {DWELL}",
              f"    let init_{short} = one",
              "    if full_search eq 1",
              f"      let {state} = {DITHERING}",
              f"      let prev_{short} = one",
              f"      let counted_{short} = 0",
              f"      let total_{short} = 0",
              "    else",
              f"      let {state} = {WALK}",
              "    end"]
    lines += ["    " + line for line in move_lines(short, slicer)]
    lines += ["  end",
              f"else",
              f"  if {state} eq {WALK}",
              "    if changed eq 1",
              f"      let flip_{short} = {code}",
              f"      let {state} = {DWELL_FLIP}",
              "    else"]
    lines += ["      " + line for line in move_lines(short, slicer)]
    lines += ["    end",
              "  else",
              f"    if {state} eq {DWELL_FLIP}",
              f"      if {run} ge {DWELL}",
              f"        let {state} = {WALK_BACK}",
              f"        let turn_{short} = one"]
    lines += ["        " + line for line in move_lines(short, slicer)]
    lines += ["      end",
              "    else",
              f"      if {state} eq {WALK_BACK}",
              "        if changed eq 1",
              f"          let back_{short} = {code}",
              f"          if init_{short} eq 1",
              f"            let up_{short} = flip_{short}",
              f"            let low_{short} = back_{short}",
              "          else",
              f"            let low_{short} = flip_{short}",
              f"            let up_{short} = back_{short}",
              "          end",
              f"          echo offset_walks {slicer} $&init_{short} $&flip_{short} $&turn_{short} $&back_{short}"]
    lines += ["          " + line for line in kept_lines(short)]
    lines += [f"          let {state} = {DONE}",
              "        else"]
    lines += ["          " + line for line in move_lines(short, slicer)]
    lines += ["        end",
              "      else",
              f"        if {state} eq {DITHERING}",
              f"          if (counted_{short} eq 0) and (one ne prev_{short})",
              f"            let counted_{short} = 1",
              f"            let total_{short} = {code}",
              "          else",
              f"            if counted_{short} gt 0",
              f"              let counted_{short} = counted_{short} + 1",
              f"              let total_{short} = total_{short} + {code}",
              "            end",
              "          end",
              f"          let prev_{short} = one",
              f"          if counted_{short} ge {DITHER}",
              f"            let kept_{short} = floor((total_{short} + {DITHER // 2})/{DITHER})",
              f"            let {state} = {DONE}",
              "          else"]
    lines += ["            " + line for line in move_lines(short, slicer)]
    lines += ["          end",
              "        end",
              "      end",
              "    end",
              "  end",
              "end",
              f"if ({state} eq {DONE}) and (final_{short} eq 0)",
              f"  let final_{short} = 1",
              f"  let {code} = kept_{short}"]
    lines += ["  " + line for line in code_lines(slicer, code)]
    lines += [f"  echo offset_final {slicer} $&{code} $&fail_{short}",
              "end"]
    return lines


def stop_at(time_var):
    """Stop at the time in time_var and resume to it. A run that ended early (an ngspice
    error) or ran past the stop leaves the loops at once, and the measurement finds its
    trace short."""
    return [f"stop when time = $&{time_var}", "resume",
            f"if abs(time[length(time) - 1] - {time_var}) gt 1e-12",
            "  echo offset_stopped_early",
            "  quit 1",
            "end"]


def search_lines():
    """Every decision from the first clock edge on is read. L1 0 and L1 1 search
    at once; the error latch waits for L1 0's kept code and then searches, its run
    counted across the wait."""
    lines = ["let period = 0"]
    for short in "abe":
        lines += [f"let code_{short} = 0", f"let state_{short} = {DWELL_ZERO}", f"let run_{short} = 0",
                  f"let sign_{short} = 0", f"let fail_{short} = 0", f"let final_{short} = 0",
                  f"let kept_{short} = 0", f"let init_{short} = 0", f"let flip_{short} = 0",
                  f"let turn_{short} = 0", f"let back_{short} = 0", f"let up_{short} = 0",
                  f"let low_{short} = 0", f"let prev_{short} = 0", f"let counted_{short} = 0",
                  f"let total_{short} = 0"]
    lines += [f"let state_e = {WAIT}",
              "if full_search eq 1", "  echo offset_full_search", "end"]
    # held codes from another run (review R8) take the place of the searches
    lines += ["if hold_codes eq 1"]
    for slicer, short in SHORT.items():
        lines += [f"  let kept_{short} = hold_{slicer}", f"  let state_{short} = {DONE}"]
    lines += ["  echo offset_held",
              "end"]
    lines += [f"let when = {read_time(0, 'rise')!r}",
              "stop when time = $&when",
              "tran 1n $&stop_bound $&save_from 10n uic",
              # a resume after an aborted run starts the transient again from zero, so
              # a run that stopped before its first read must leave at once
              f"if abs(time[length(time) - 1] - when) gt 1e-12",
              "  echo offset_stopped_early",
              "  quit 1",
              "end",
              f"while ((final_a eq 0) or (final_b eq 0) or (final_e eq 0)) and (period lt {MAX_PERIODS})"]
    for slicer in ("l1_0", "error"):
        lines += [f"  if final_{SHORT[slicer]} eq 0"]
        lines += ["    " + line for line in step_lines(slicer)]
        lines += ["  end"]
    # the error latch's next decision is the first with L1 0 at its kept code
    lines += [f"  if (state_e eq {WAIT}) and (final_a eq 1)",
              f"    let state_e = {DWELL_ZERO}",
              "  end",
              f"  let when = when + {PERIOD / 2!r}"]
    lines += ["  " + line for line in stop_at("when")]
    lines += ["  if final_b eq 0"]
    lines += ["    " + line for line in step_lines("l1_1")]
    lines += ["  end"]
    lines += ["  let period = period + 1",
              f"  let when = when + {PERIOD / 2!r}"]
    lines += ["  " + line for line in stop_at("when")]
    lines += ["end",
              "echo offset_search_end $&period"]
    return lines


def trip_lines(slicer, window):
    """Pad EMF levels that close in on the slicer's trip point: steps from the guessed
    gain until a crossing is bracketed, then interpolation between the two sides, with
    the kept side's output halved when the same side moves twice (Illinois), until a
    level lands within CLOSE of the trip."""
    positive, negative = PROBES[slicer]
    gain = GUESS_GAIN[slicer] / PAD_PER_SUMMER
    step = MAX_STEP * PAD_PER_SUMMER
    least = LEAST_STEP * PAD_PER_SUMMER
    # the first level also settles the new code, which takes the trim DAC and the
    # track pair's heating tens of nanoseconds after a step to full code
    lines = [f"let emf = {WINDOWS[window] * PAD_PER_SUMMER!r}",
             f"let slot = slot + {CODE_SETTLE_SLOTS}",
             "let have_low = 0", "let have_high = 0", "let levels = 0", "let going = 1", "let moved = 0",
             "while going eq 1",
             "  alter vemf dc = $&emf",
             f"  let when = {level_read(0, 0)!r} + window_start + slot*{LEVEL!r}"]
    lines += ["  " + line for line in stop_at("when")]
    lines += ["  let last = length(time) - 1",
              f"  let out = v({positive})[last] - v({negative})[last]",
              f"  echo offset_level {slicer} {window} $&slot $&emf",
              "  let slot = slot + 1",
              "  let levels = levels + 1",
              "  if out lt 0",
              "    if (moved eq -1) and (have_high eq 1)",
              "      let out_high = out_high/2",
              "    end",
              "    let have_low = 1", "    let emf_low = emf", "    let out_low = out", "    let moved = -1",
              "  else",
              "    if (moved eq 1) and (have_low eq 1)",
              "      let out_low = out_low/2",
              "    end",
              "    let have_high = 1", "    let emf_high = emf", "    let out_high = out", "    let moved = 1",
              "  end",
              f"  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt {CLOSE * GUESS_GAIN[slicer]!r})) or (levels ge {MAX_LEVELS})",
              "    let going = 0",
              "  else",
              "    if (have_low eq 1) and (have_high eq 1)",
              "      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)",
              "    else",
              f"      let move = -{OVERSHOOT}*out/{gain!r}",
              f"      if abs(move) lt {least!r}",
              f"        let move = {least!r}*(1 - 2*(out gt 0))",
              "      end",
              f"      if move gt {step!r}",
              f"        let move = {step!r}",
              "      end",
              f"      if move lt {-step!r}",
              f"        let move = {-step!r}",
              "      end",
              "      let emf = emf + move",
              f"      if abs(move) gt {BIG_MOVE * PAD_PER_SUMMER!r}",
              f"        let slot = slot + {BIG_MOVE_SLOTS}",
              "      end",
              "    end",
              "  end",
              "end"]
    return lines


def window_lines():
    """Mission mode: clock held, mute off, then each slicer's trip at its final code and
    at full code either way, with the others at their final codes."""
    codes = {"l1_0": "code_a", "l1_1": "code_b", "error": "code_e"}
    # the clock stops high before mute is released, because the release with the
    # clock running stopped tt sample 3 with the NaN of the bias block
    lines = ["alter venable dc = -1",
             "alter vmute dc = -1",
             f"let window_start = when + {MUTE_RELEASE + PERIOD / 4!r}",
             "echo offset_windows $&period",
             "let slot = 0"]
    for phase, slicers in PASSES:
        if phase == "low":
            # at the last read of the high pass: a stop 60 ps after it was missed, and
            # the run went on to its end
            lines += ["alter vhold dc = -2"]
        for slicer in slicers:
            for window in WINDOWS:
                value = {"final": codes[slicer], "up": str(FULL_CODE), "down": str(-FULL_CODE)}[window]
                lines += [f"let code_w = {value}"] + code_lines(slicer, "code_w")
                lines += trip_lines(slicer, window)
            lines += code_lines(slicer, codes[slicer])
    lines += ["echo offset_levels $&slot"]
    return lines


def clock_lines():
    """Bench clock referred to vcc, as running clock, held level and enable.

    The first edge is slow, because a 15 ps edge straight after the power-up's long
    steps stopped the run with a NaN in the bias block. .control takes the enable away
    while the clock is high, and then lowers the held level for the second pass.
    """
    half = PERIOD / 2
    run = (f"pulse(-1 1 {SETTLE - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
           f"{half - CLOCK_EDGE:.6e} {PERIOD:g})")
    first = f"pwl(0 -1 {SETTLE - FIRST_EDGE:.6e} -1 {SETTLE:.6e} 1)"
    switch = f"pwl(0 0 {SETTLE + half / 2:.6e} 0 {SETTLE + half / 2 + 1e-12:.6e} 1)"
    clock = "(v(enable_p)+v(enable))*v(run) + (1-v(enable_p)-v(enable))*(v(first)+v(hold))"
    return f"""vrun run 0 {run}
vfirst first 0 {first}
venable_p enable_p 0 {switch}
venable enable 0 dc 0
vhold hold_s 0 dc 0
rhold hold_s hold {HOLD_SMOOTH_R:g}
chold hold 0 {SMOOTH_C:g}
bck0p ck0p_s vcc v = {-CLOCK_CM_DROP} + {CLOCK_SWING}*({clock})
bck0n ck0n_s vcc v = {-CLOCK_CM_DROP} - {CLOCK_SWING}*({clock})
rck0p ck0p_s ck0p 50
rck0n ck0n_s ck0n 50"""


def pacing():
    """Breakpoints that shorten the steps ahead of the first clock edges: after the
    power-up's 10 ns steps a mismatch sample could still stop there with the NaN of
    the bias block, with gear and reltol 1e-4 both set."""
    corners = [0.0] + [SETTLE - FIRST_EDGE - 100e-9 / 2 ** step for step in range(12)]
    corners += [SETTLE - FIRST_EDGE + step * 0.25e-9 for step in range(44)]
    return "pwl(" + " ".join(f"{time:.6e} 0" for time in sorted(set(corners))) + ")"


def deck():
    nodes = {slicer: [f"{BIT_STEMS[slicer]}{index}" for index in range(7)] for slicer in SLICERS}
    bit_lines = []
    for slicer in SLICERS:
        for node in nodes[slicer]:
            bit_lines += [smoothed(node, f"{node}_c"), f"b{node} {node} 0 v = v(vdd)*v({node}_c)"]
    saved = " ".join(f"v({node})" for pair in PROBES.values() for node in pair) + " v(c2p) v(c2n)"
    control = "\n".join(search_lines() + window_lines())
    return f"""slicer offset bench: trim searches under mute, then trip points in mission mode
* Written by bench/offset_deck.py; edit that and run it again.

* supplies from zero
vvcc vcc 0 pwl(0 0 {RAMP:.3g} {{vcc}})
vvdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})
iiref vcc iref pwl(0 0 {RAMP:.3g} {IREF:.3g})

* bench transmitter, DC-coupled at the centre tap
{smoothed('emf', 'emf', PAD_SMOOTH_R)}
etxp txp vct emf 0 0.5
etxn txn vct emf 0 -0.5
rtxp txp inp 50
rtxn txn inn 50

* bench clock through the I clock buffer
{clock_lines()}
xck ck0p ck0n k0p k0n vbn vcc 0 clk_buffer

* mute while the source is at zero; follows vdd up
vmute mute_s 0 dc 0
bmute mute_r 0 v = v(vdd)*(1+v(mute_s))
rmute mute_r mute {MUTE_SMOOTH_R:g}
cmute mute 0 {SMOOTH_C:g}
xlsm mute mute_h mute_hb vdd vcc 0 lvl_shift

* front end, muted as in the lane; CTLE codes at zero, since the banks are capacitive
* and move no DC level
xin inp inn vct vcc 0 rx_input
xctle1 inp inn c1p c1n 0 0 0 vbn vbnh mute_h vcc 0 ctle1
xctle2 c1p c1n c2p c2n 0 0 0 vbn vbnh mute_h vcc 0 ctle2

* DFE core and error latch; tap and threshold DACs left out (code zero), retimer inputs at a one
xdfe c2p c2n mute_h k0p k0n s0p s0n s1p s1n d0p d0n d1p d1n
+ vcc l2n vcc l2n vcc l2n vcc l2n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core
vl2n l2n vcc -0.3
xerr s0p s0n k0n k0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch

* bias and DACs
xbias iref vbn vbnh ir_t1_0 ir_t1_1 ir_t2_0 ir_t2_1 ir_t3_0 ir_t3_1 ir_dlev ir_tr0 ir_tr1 ir_tre vcc vdd 0 bias
xdac_tr0 {' '.join(nodes['l1_0'])} tr0p tr0n ir_tr0 vdd vcc 0 idac
xdac_tr1 {' '.join(nodes['l1_1'])} tr1p tr1n ir_tr1 vdd vcc 0 idac
xdac_tre {' '.join(nodes['error'])} trep tren ir_tre vdd vcc 0 idac

* trim bits, set by .control; hold_codes=1 holds the codes given here in place of the
* searches, and full_search=1 runs the logic's dithered search decision by decision
.param hold_codes=0 hold_l1_0=0 hold_l1_1=0 hold_error=0 full_search=0
.csparam hold_codes={{hold_codes}}
.csparam full_search={{full_search}}
.csparam hold_l1_0={{hold_l1_0}}
.csparam hold_l1_1={{hold_l1_1}}
.csparam hold_error={{hold_error}}
{chr(10).join(bit_lines)}

* breakpoints ahead of the first clock edges
vpace pace 0 {pacing()}
rpace pace 0 1k

* gear and reltol 1e-4: with either alone, Newton failed at the first clock edges of
* a mismatch sample with a NaN in the bias block
.option method=gear reltol=1e-4

.control
set filetype=binary
save {saved}
* the stop time is only a bound; the run ends after the last window level
let stop_bound = {windows_start(MAX_PERIODS) + 40 * MAX_LEVELS * LEVEL:.6e}
let save_from = {SETTLE - 20e-9:.6e}
{control}
write offset.raw {saved}
rusage time
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(DECK))
    args = parser.parse_args(argv)
    pathlib.Path(args.output).write_text(deck())


if __name__ == "__main__":
    main()

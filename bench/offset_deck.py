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

# The slicers sit at code 0 for a while before their search, so that the heating of
# their own devices matches that of a search that starts there.
DWELL_PERIODS = 4
FULL_CODE = 63
# error search: DWELL_PERIODS after L1 0 is done; a two-sided search may walk the range twice
MAX_PERIODS = 2 * DWELL_PERIODS + 4 * (FULL_CODE + 2)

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


def step_lines(slicer):
    """One step of rx_offset_cal for a slicer: a one moves the code up and a zero down,
    and the first decision that differs from the one before ends the search with the
    code it was made at. A step past full code ends it with cal_fail.

    With both_sides=1 (a proposal, not the logic) the first change does not end the
    search: it turns back and ends at the next change, keeping the lower middle of
    the two changed codes, so that a hysteresis that is alike both ways cancels."""
    short = {"l1_0": "a", "l1_1": "b", "error": "e"}[slicer]
    code, prev, first, done, fail, turned, turn = (
        f"{name}_{short}" for name in ("code", "prev", "first", "done", "fail", "turned", "turn"))
    lines = decision_lines(slicer)
    lines += [f"echo offset_step {slicer} $&period $&{code} $&one",
              f"let changed = ({first} eq 0) and (one ne {prev})",
              f"if (changed eq 1) and ((both_sides eq 0) or ({turned} eq 1))",
              f"  let {done} = 1",
              "  if both_sides eq 1",
              f"    let {code} = floor(({code} + {turn})/2)"]
    lines += ["    " + line for line in code_lines(slicer, code)]
    lines += ["  end",
              "else",
              "  if changed eq 1",
              f"    let {turned} = 1",
              f"    let {turn} = {code}",
              f"    echo offset_turn {slicer} $&{code}",
              "  end",
              f"  if ((one eq 1) and ({code} eq {FULL_CODE})) or ((one eq 0) and ({code} eq {-FULL_CODE}))",
              f"    let {done} = 1",
              f"    let {fail} = 1",
              "  else",
              f"    let {code} = {code} + 2*one - 1"]
    lines += ["    " + line for line in code_lines(slicer, code)]
    lines += ["  end",
              "end",
              f"let {first} = 0",
              f"let {prev} = one",
              f"if {done} eq 1",
              f"  echo offset_final {slicer} $&{code} $&{fail}",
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
    """Both L1 searches from the first period after the dwell; the error search starts
    a dwell after L1 0 is done, with L1 0's code held."""
    lines = [f"let period = {DWELL_PERIODS}",
             "let start_e = 1000"]
    for short in "abe":
        lines += [f"let code_{short} = 0", f"let prev_{short} = 0", f"let first_{short} = 1",
                  f"let done_{short} = 0", f"let fail_{short} = 0", f"let turned_{short} = 0",
                  f"let turn_{short} = 0"]
    lines += ["if both_sides eq 1", "  echo offset_both_sides", "end"]
    # held codes from another run (review R8) take the place of the searches
    lines += ["if hold_codes eq 1"]
    for slicer, short in (("l1_0", "a"), ("l1_1", "b"), ("error", "e")):
        lines += [f"  let code_{short} = hold_{slicer}", f"  let done_{short} = 1"]
        lines += ["  " + line for line in code_lines(slicer, f"code_{short}")]
        lines += [f"  echo offset_final {slicer} $&code_{short} 0"]
    lines += ["  echo offset_held",
              "end"]
    lines += [f"let when = {read_time(DWELL_PERIODS, 'rise')!r}",
              "stop when time = $&when",
              "tran 1n $&stop_bound $&save_from 10n uic",
              f"while ((done_a eq 0) or (done_b eq 0) or (done_e eq 0)) and (period lt {MAX_PERIODS})",
              f"  if (period ge {DWELL_PERIODS}) and (done_a eq 0)"]
    lines += ["    " + line for line in step_lines("l1_0")]
    lines += ["    if done_a eq 1",
              f"      let start_e = period + {DWELL_PERIODS}",
              "    end",
              "  end",
              "  if (period ge start_e) and (done_e eq 0)"]
    lines += ["    " + line for line in step_lines("error")]
    lines += ["  end",
              f"  let when = when + {PERIOD / 2!r}"]
    lines += ["  " + line for line in stop_at("when")]
    lines += [f"  if (period ge {DWELL_PERIODS}) and (done_b eq 0)"]
    lines += ["    " + line for line in step_lines("l1_1")]
    lines += ["  end",
              "  let period = period + 1",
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

* front end; CTLE codes at zero, since the banks are capacitive and move no DC level
xin inp inn vct vcc 0 rx_input
xctle1 inp inn c1p c1n 0 0 0 vbn vbnh 0 vcc 0 ctle1
xctle2 c1p c1n c2p c2n 0 0 0 vbn vbnh 0 vcc 0 ctle2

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
* searches, and both_sides=1 runs the proposed two-sided search
.param hold_codes=0 hold_l1_0=0 hold_l1_1=0 hold_error=0 both_sides=0
.csparam hold_codes={{hold_codes}}
.csparam both_sides={{both_sides}}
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

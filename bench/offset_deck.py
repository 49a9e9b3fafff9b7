"""Writes bench/offset.sp, the slicer offset bench, and holds its timing plan."""
import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "offset.sp"

# slow bench clock in the walks: one trim code a period
PERIOD = 2e-9
CLOCK_EDGE = 15e-12
CLOCK_SWING = 0.15
CLOCK_CM_DROP = 0.3
FIRST_EDGE = 1e-9
# code and input changes follow the rising edge, so both halves see a settled value
CHANGE_DELAY = 0.1e-9
CHANGE_EDGE = 50e-12
# values are read this long before the edge that ends tracking
READ_LEAD = 50e-12

RAMP = 20e-9
IREF = 100e-6
# vbn settles with about 0.4 us through its filter and the tail gates
SETTLE = 3e-6

# The slicers sit at code 0 for a while before each walk, so that the heating of their
# own devices matches that of a search that starts there.
DWELL_PERIODS = 4
WALK_CODES = 63
FULL_CODE = 63
# the error trim step is three to four times the L1 one, so its range is read at a
# lower code that keeps its trip point inside the input window
ERROR_RANGE_CODE = 12

# pad EMF per volt at the summer input (tt, nominal devices); it only places the windows
PAD_PER_SUMMER = 4.08
MUTE_RELEASE = 6e-9
CENTRE_WINDOW_MV = [-96 + 12 * index for index in range(17)]
RANGE_WINDOW_MV = [-20 + 20 * index for index in range(11)]

SLICERS = ("l1_0", "l1_1", "error")
# stands for the deck parameters hold_l1_0, hold_l1_1 and hold_error
HOLD = "hold"


def walk_slots():
    """Clocked slots under mute: (start, walk, l1 code, error code)."""
    slots = []
    start = SETTLE
    for name, sign in (("up", 1), ("down", -1)):
        for code in [0] * DWELL_PERIODS + [sign * step for step in range(1, WALK_CODES + 1)]:
            slots.append((start, name, code, code))
            start += PERIOD
    return slots


def window_levels():
    """Static-clock levels in mission mode: (window, l1 code, error code, summer mV).

    The centre window runs at HOLD, the codes held from another run (zero by default).
    """
    levels = [("centre", HOLD, HOLD, level) for level in CENTRE_WINDOW_MV]
    levels += [("up", FULL_CODE, ERROR_RANGE_CODE, level) for level in RANGE_WINDOW_MV]
    levels += [("down", -FULL_CODE, -ERROR_RANGE_CODE, -level) for level in RANGE_WINDOW_MV]
    return levels


def window_slots():
    """Both passes of the mission windows: (start, clock phase, window, l1, error, pad EMF).

    With ck0 high only L1 1 tracks, with ck0 low L1 0 and the error latch do.
    """
    slots = []
    start = walk_slots()[-1][0] + PERIOD + MUTE_RELEASE
    for phase in ("high", "low"):
        for window, l1, error, level in window_levels():
            slots.append((start, phase, window, l1, error, level * 1e-3 * PAD_PER_SUMMER))
            start += PERIOD
    return slots


def mute_off_time():
    return walk_slots()[-1][0] + PERIOD + CHANGE_DELAY


def stop_time():
    return window_slots()[-1][0] + PERIOD


def walk_reads(start):
    """L1 1 tracks in the first half of a slot and decides on the falling edge; L1 0 and
    the error latch track in the second half and decide on the next rising edge. Each
    holds its decision through the half after."""
    return {
        "track1": start + PERIOD / 2 - READ_LEAD,
        "held1": start + PERIOD - READ_LEAD,
        "track0": start + PERIOD - READ_LEAD,
        "held0": start + 3 * PERIOD / 2 - READ_LEAD,
    }


def window_read(start):
    return start + PERIOD - READ_LEAD


def bits(code):
    magnitude = abs(int(code))
    if magnitude > FULL_CODE:
        raise ValueError(f"code {code} is outside the 6-bit range")
    return [(magnitude >> index) & 1 for index in range(6)] + [1 if code < 0 else 0]


def bit_level(code, index, slicer):
    """The bit as a PWL value; a held code becomes an expression of its deck parameter."""
    if code != HOLD:
        return f"{{vdd*{bits(code)[index]}}}"
    name = f"hold_{slicer}"
    if index == 6:
        return f"{{vdd*({name}<0)}}"
    return f"{{vdd*(floor(abs({name})/{2 ** index})-2*floor(abs({name})/{2 ** (index + 1)}))}}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def code_sources(prefix, nodes, codes, slicer):
    """One PWL source a bit; codes is a list of (time, code), the first at time zero."""
    lines = []
    for index, node in enumerate(nodes):
        corners, level = [], None
        for time, code in codes:
            bit = bit_level(code, index, slicer)
            if level is None:
                corners.append((0.0, bit))
            elif bit != level:
                corners += [(time, level), (time + CHANGE_EDGE, bit)]
            level = bit
        lines.append(f"v{prefix}{index} {node} 0 {pwl(corners)}")
    return "\n".join(lines)


def stimulus():
    """Code and pad EMF changes as (time, value) lists: L1 codes, error codes, pad EMF."""
    l1_codes, error_codes, pad = [(0.0, 0)], [(0.0, 0)], [(0.0, 0.0)]
    changes = [(start, l1, error, 0.0) for start, _, l1, error in walk_slots()]
    changes += [(start, l1, error, emf) for start, _, _, l1, error, emf in window_slots()]
    for start, l1, error, emf in changes:
        change = start + CHANGE_DELAY
        if l1 != l1_codes[-1][1]:
            l1_codes.append((change, l1))
        if error != error_codes[-1][1]:
            error_codes.append((change, error))
        if emf != pad[-1][1]:
            pad += [(change, pad[-1][1]), (change + 2 * CHANGE_EDGE, emf)]
    return l1_codes, error_codes, pad


def clock_source(name, node, invert):
    """Bench clock referred to vcc: clocked through the walks, then held high for the
    first pass of the windows and low for the second.

    The first edge is slow, because a 15 ps edge straight after the power-up's long
    steps stopped the run with a NaN in the bias block.
    """
    low, high = -CLOCK_CM_DROP - CLOCK_SWING, -CLOCK_CM_DROP + CLOCK_SWING
    if invert:
        low, high = high, low
    corners = [(0.0, low), (SETTLE - FIRST_EDGE, low), (SETTLE, high)]
    for start, *_ in walk_slots():
        fall, rise = start + PERIOD / 2, start + PERIOD
        corners += [(fall, high), (fall + CLOCK_EDGE, low), (rise, low), (rise + CLOCK_EDGE, high)]
    second = next(start for start, phase, *_ in window_slots() if phase == "low")
    corners += [(second, high), (second + CLOCK_EDGE, low)]
    text = pwl([(time, f"{value:.3f}") for time, value in corners])
    return f"v{name} {name}_s vcc {text}\nr{name} {name}_s {node} 50"


def pacing():
    """Breakpoints that shorten the steps ahead of the first clock edges: after the
    power-up's 10 ns steps a mismatch sample could still stop there with the NaN of
    the bias block, with gear and reltol 1e-4 both set."""
    corners = [0.0] + [SETTLE - FIRST_EDGE - 100e-9 / 2 ** step for step in range(12)]
    corners += [SETTLE - FIRST_EDGE + step * 0.25e-9 for step in range(44)]
    return pwl([(time, 0) for time in sorted(set(corners))])


def deck():
    l1_codes, error_codes, pad = stimulus()
    half = [(time, f"{value / 2:.6g}") for time, value in pad]
    minus = [(time, f"{-value / 2:.6g}") for time, value in pad]
    nodes = {slicer: [f"{stem}{index}" for index in range(7)]
             for slicer, stem in (("l1_0", "ta"), ("l1_1", "tb"), ("error", "te"))}
    saved = "v(c2p) v(c2n) v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(vbn)"
    mute = mute_off_time()
    return f"""slicer offset bench: trim walks under mute, then trip points in mission mode
* Written by bench/offset_deck.py; edit that and run it again.

* supplies from zero
vvcc vcc 0 pwl(0 0 {RAMP:.3g} {{vcc}})
vvdd vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})
iiref vcc iref pwl(0 0 {RAMP:.3g} {IREF:.3g})

* bench transmitter, DC-coupled at the centre tap
vtxp txp vct {pwl(half)}
vtxn txn vct {pwl(minus)}
rtxp txp inp 50
rtxn txn inn 50

* bench clock through the I clock buffer
{clock_source('ck0p', 'ck0p', False)}
{clock_source('ck0n', 'ck0n', True)}
xck ck0p ck0n k0p k0n vbn vcc 0 clk_buffer

* mute through the walks; follows vdd up
vmute mute vdd pwl(0 0 {mute:.6e} 0 {mute + CHANGE_EDGE:.6e} {{-vdd}})
xlsm mute mute_h mute_hb vdd vcc 0 lvl_shift

* front end; CTLE codes at zero, since the banks are capacitive and move no DC level
xin inp inn vct vcc 0 rx_input
xctle1 inp inn c1p c1n 0 0 0 vbn vbnh vcc 0 ctle1
xctle2 c1p c1n c2p c2n 0 0 0 vbn vbnh vcc 0 ctle2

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

* trim codes; the centre window holds the codes given here (make offset-hold)
.param hold_l1_0=0 hold_l1_1=0 hold_error=0
{code_sources('ta', nodes['l1_0'], l1_codes, 'l1_0')}
{code_sources('tb', nodes['l1_1'], l1_codes, 'l1_1')}
{code_sources('te', nodes['error'], error_codes, 'error')}

* breakpoints ahead of the first clock edges
vpace pace 0 {pacing()}
rpace pace 0 1k

* gear and reltol 1e-4: with either alone, Newton failed at the first clock edges of
* a mismatch sample with a NaN in the bias block
.option method=gear reltol=1e-4

.control
set filetype=binary
save {saved}
tran 1n {stop_time():.6e} {SETTLE - 20e-9:.6e} 10n uic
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

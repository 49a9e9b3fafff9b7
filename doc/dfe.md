# DFE core, latches and error latch

The DFE is a half-rate, direct-feedback design. Each phase has a summer and a
first latch L1 in `dfe_core`, and two retimers L2 and L3 (`cml_latch`) in the
lane top. The error latch (`err_latch`) reads the phase-0 summer output next to
L1 0. Everything is npn13G2 CML on vcc with sg13_lv tails from `vbn` below 1.2 V
and sg13_hv tails from `vbnh` where the tail node sits higher.

## Summer

Each summer is a main pair driven collector-to-base from CTLE2, with split
emitter degeneration (144 ohm) and one 1 mA sg13_hv tail per emitter. The rppd
loads are 170 ohm. That is low enough for the tap pairs to keep 0.38 V Vce at
2.375 V and -40 C with half-scale codes (200 ohm left them at 0.29 V), and above
the 150 ohm that the trim range needs. Hot and at full-scale codes they fall short
(see the open points).
Three tap pairs (h1, h2, h3) and the trim DAC sink from the same
output nodes:

| Tap | Driven by | Straight pair on | Crossed pair on | Full scale |
|---|---|---|---|---|
| h1 of phase 0 | `d1` (L1 1) | `t1_0p` | `t1_0n` | 1.01 mA |
| h2 of phase 0 | `l2_0` (L2 0) | `t2_0p` | `t2_0n` | 504 uA |
| h3 of phase 0 | `l3_1` (L3 1) | `t3_0p` | `t3_0n` | 315 uA |
| h1 of phase 1 | `d0` (L1 0) | `t1_1p` | `t1_1n` | 1.01 mA |
| h2 of phase 1 | `l2_1` (L2 1) | `t2_1p` | `t2_1n` | 504 uA |
| h3 of phase 1 | `l3_0` (L3 0) | `t3_1p` | `t3_1n` | 315 uA |

The straight pair puts its current on the positive output when the previous bit
is a one. A positive code (DAC sinking from `t*_p`) therefore subtracts the tap's
share of d(k-i) and cancels a positive post-cursor. The trims are wired from
`tr0p`/`tr1p` to the positive outputs, so a positive trim code moves the summer
output negative. `mute_h` drives an sg13_hv inverter whose output gates one
sg13_hv_pmos (w=10u, ng=2) across `inp`/`inn`. A PMOS is used because an NMOS
gate at vcc would have only about 0.2 V of drive at the CTLE2 output common mode.

The L1 latches take 3 mA each with 100 ohm loads (300 mV a side). Their track and
hold pairs have two stripes (Nx=2). With one stripe each device ran at the card's
3 mA limit, in high injection (the knee current is 2.25 mA a stripe) and with an
internal Vbc of +0.61 V, and at slow L1 then failed to follow a marginal summer
output (`doc/failures/dfe_core-h1-loop-slow.md`). L1 0 is
transparent while `ck0n` is above `ck0p` and samples on the rising edge of ck0;
L1 1 uses the opposite clock. The core carries 15 fF of estimated wire on each
`d0`/`d1` line (the h1 wires between the phases), 12 fF on each input and 6 fF
on each summer output. The trim inputs reach the summer outputs through a 5 ohm
`rsil` wire, because a subcircuit cannot short two ports otherwise.

Only `s0` carries the error latch, so `s1` carries a copy of the error latch's
input stage inside the core: the same degenerated pair (1.1 kohm, two 0.7 mA
sg13_hv tails), 200 ohm collector loads and 5 fF of wire a side. Both summers then
see the same load and the same settling.

In the benches `s0` is loaded by L1 0, the error latch, the L1 0 trim DAC and the
core's own 6 fF of wire. The eye measurement is taken as an ideal voltage probe with no load.

The core draws 11.4 mA of vcc of its own (two summers at 2 mA, two L1 at 3 mA,
the 1.4 mA error latch copy), plus the DAC currents that flow through the summer
loads.

## Latches

`cml_latch` is a track pair over a clock pair, with a cross-coupled hold pair,
167 ohm loads and a 1.8 mA tail (18 units), so each output swings 300 mV. The clock
and hold pairs use two-stripe devices, because a single-stripe hold device peaked at
3.08 mA on the clock edge (`doc/failures/cml_latch-hold-current.md`). The track pair
keeps one stripe, because it loads the latch before it: with two stripes on L2 the h1
loop at slow and 52% duty went from 58.4 to 69.6 ps.

On the clock edge the track device that turns on carries the tail current and the
recharge of the tail node, which dips while the clock pair crosses. At 2 mA with 20
separate tail units this peaked at 3.18 mA in one stripe at 2.625 V and -40 C. The tail
is now 1.8 mA, and its 18 units are one device of 18 fingers that share their drains,
which nearly halves the drain area and perimeter on the tail node. The peak is then
about 2.73 mA, 0.91 of the card's 3 mA (`make headroom` with the idac cells, 2.71 mA with the
ideal sinks). The lower current costs 0.2 to 0.3 ps
of clock-to-Q (see the measured figures), and the h1 loop at slow read 67.0 ps with the ideal DAC sinks, where
the 2 mA latch gave 67.6 ps on the same core
(`doc/failures/cml_latch-hold-current.md`).
Each output carries 12 fF of wire for the next latch, one tap pair and the
demultiplexer.

`err_latch` has a degenerated preamplifier (a 550 ohm resistor on each emitter, one
1.4 mA sg13_hv tail behind both, 200 ohm loads) ahead of a latch with 150 ohm loads and
a 2 mA tail (its track pair has two stripes, since it loads only the preamplifier).
The two preamplifier loads hang from a shared 17 ohm rppd to vcc. With full-scale taps
the summer output falls to about vcc - 0.68 V, and the preamplifier device on that side,
almost off, then has its collector close to vcc and its emitter far below it. At 2.375 V
and -40 C it reached 1.504 V Vce with the loads on vcc. The tail's 1.4 mA through the
shared resistor lowers both loads by 24 mV and brings it to 1.479 V (`make headroom`).
The resistor carries only common-mode current, so the threshold, trim and gain are
unchanged: at 32 dLev codes the decision point moves by 0.16 mV at `s0` (0.12 mV at
the summer input, tt), and the dLev LSB reads 7.605 mV against 7.602 mV before at tt.
With the threshold at full scale the latch inputs still stay above vcc - 0.48 V.
The tail sits on the pair's common-mode node on purpose. With a tail device on each
emitter and 1.1 kohm between them, the devices' drains bypassed the degeneration above a
few GHz, and the preamplifier overshot a 20 ps step by 45 to 47% of its swing, so that the
error latch's decision near its threshold followed the bit before
(`doc/failures/err_latch-threshold-memory.md`). `make err-step CORNER=tt` reads the step.
The dLev DAC (`thp`/`thn`) and the error trim (`trp`/`trn`) sink from the
preamplifier outputs, `thp` on the positive one, so a positive code raises the
threshold and the latch decides the sign of (s0 - dLev). The degeneration sets
the threshold range, and it keeps the load on `s0` to one base per side behind
a large emitter resistance, lighter than the L1 0 track pair.

The error trim is divided before it reaches the preamplifier. Its common-base
device has two stripes on the preamplifier output and five more on vcc, all on
the same base and emitter, so 2/7 of the trim current moves the threshold. Without
the divider a trim step was 3.0 to 4.5 mV at the summer input (the preamplifier's
gain is 0.33), against about 1 mV for the L1 trims.

The DACs reach the preamplifier outputs through common-base npn13G2 devices,
whose bases sit 0.3 V below vcc (a 2.9 kohm rppd from vcc into one 100 uA
sg13_hv tail unit). The DAC output devices carry about 100 fF each, and on the
200 ohm outputs directly they delayed the preamplifier by 29 ps, so that the
error latch decided on the previous bit in a fifth of the lane's samples
(`doc/failures/err_latch-slow-preamplifier.md`).

Without the overshoot the preamplifier's delay shows in the error latch's sampling
instant, which the lane's aperture vernier measures beside L1's. At tt the error latch
takes a transition of `s0` that crosses zero up to 15 ps ahead of the buffered clock
crossing, where L1 takes one up to 4 ps ahead (a vernier run by hand on the present
circuits, schematic, recorded), so the error latch reads the summer about 11 ps earlier
in the UI than L1 does. The lane's threshold check reads `s0` at the error latch's own
instant.

Current of L2, L3 and the error latch: 4 x 1.8 mA + 1.4 mA + 0.1 mA + 2 mA =
10.7 mA.

## Gains for the lane

From `make dfe-gains` (DC sweeps of the core with the error latch, run folders
`build/dfe/gains_*`, schematic). Tap steps are at the summer output, trim and
dLev steps are referred to the summer input, each read at 32 codes.

Every DFE block bench loads the core and the error latch with the lane's ten `idac`
cells, wired as `rx_lane` wires them, at the codes that the bench sets. Their references
are bench sources at the bias block's currents (64 uA for h1 and dLev, 32 uA for h2,
20 uA for h3, and 32 uA x T / 298.15 K for the trims, PTAT). The tt column comes from
these cells. The fast and slow columns are older, from ideal current sinks with 10 fF on
each DAC node at the 25 C currents, and have not been read again.

| Figure | tt (25 C, 2.5 V) | fast (-40 C, 2.625 V), ideal sinks | slow (105 C, 2.375 V), ideal sinks |
|---|---|---|---|
| Summer gain | 1.317 | 1.430 | 1.222 |
| h1 LSB at the summer output | 2.66 mV | 2.51 mV | 2.90 mV |
| h2 LSB at the summer output | 1.36 mV | 1.26 mV | 1.45 mV |
| h3 LSB at the summer output | 0.85 mV | 0.79 mV | 0.91 mV |
| L1 trim LSB at the summer input | 1.02 mV | 0.87 mV | 1.18 mV |
| dLev LSB at the summer input | 7.47 mV | 6.27 mV | 9.13 mV |
| Error trim LSB at the summer input | 1.08 mV | 0.89 mV | 1.30 mV |

With the ideal sinks the tt column read 2.71 mV for h1 and 7.61 mV for dLev, so these two
steps read 2% lower with the idac cells, and the other rows are unchanged. The run took
470 CPU s.

A tap step at the summer output is the
DAC step times the 170 ohm load, so the lane turns a budget tap fraction into a
code as code = fraction x main cursor at the summer output / tap LSB. The
highest gain found is 1.430 at the fast corner, where 63 codes of L1 trim cover
55 mV at the summer input (at least 50 mV is needed), 63 codes of error trim 56 mV,
and 63 codes of dLev 395 mV (at least 350 mV is needed). Crossed points (typical resistors at -40 C)
were not run, and the trim margin there is small.

## Measured figures

All on schematic. Rows that name the idac cells come from the benches as they are now;
the others are older, from ideal DAC sinks with 10 fF (see the gains section).

| Check | Result | Run |
|---|---|---|
| `cml_latch` clock-to-Q at 8 GHz, loaded with a latch, a tap pair and a demultiplexer latch | 8.31 ps at tt, 10.73 ps at slow and 6.50 ps at fast (limit 15 ps), 330 mV of differential swing at tt (354 mV at the former 2 mA) | `make dfe-latch`, `build/dfe/latch_*` |
| Isolated pulse (R2), one on each phase, tt, idac cells | h1, h2 and h3 each subtract at exactly the bit 1, 2 and 3 UI later; windows below | `make dfe-pulse`, `build/dfe/pulse_tt_25C` |
| Error decision against tap and dLev codes set from the corner's own levels (R1) | fail at tt with the idac cells; with ideal sinks pass at tt and fast, fail at slow (table below) | `make dfe-errlevel CORNER=X`, `build/dfe/errlevel_*` |
| h1 loop (R10) at slow, h1 at full code, marginal decisions, idac cells | 87.8 ps against 56.25 ps, 4 wrong decisions of 21 at 48% duty, no loop timed at 52% (table below) | `make dfe-h1loop CORNER=slow`, `build/dfe/h1loop_slow_105C` |
| h1 loop (R10) at tt, idac cells | 79.5 ps against 56.25 ps, 6 wrong decisions at 48% duty (see below) | `make dfe-h1loop`, `build/dfe/h1loop_corrected/h1loop_tt_25C` |
| h1 loop (R10) at fast, idac cells | 78.2 ps against 56.25 ps, no wrong decisions | `make dfe-h1loop CORNER=fast`, `build/dfe/h1loop_fast_-40C` |
| Headroom (R6) | see `doc/headroom.md` and the open points below | `make headroom`, `build/dfe/headroom_*` |

### h1 loop

The h1 bench drives the summer inputs of both phases and clocks the core through
`clk_buffer` from a 50 ohm source at 48% and 52% duty, so that each phase in turn
gets the short half cycle. The input carries a post-cursor that h1 at full scale
(63 codes) cancels. Runs without h1 correct each bit's input level so that the
summer output at its sampling edge is +-20 mV once h1 is subtracted, half of the
40 mV eye that the specification asks for at slow. The first correction uses the
unshifted clock, and up to three more follow until every judged bit is within 2 mV of
its target. One correction used to be enough, but with the idac cells the summer carries
more of each bit into the next, and at tt one correction left the judged bits up to
21.9 mV from their targets, more than the eye itself. From the second correction on, the
error is divided by the gain that the previous correction showed at the sampling edges
(the least-squares ratio of the output's change to the input's), because the summer has
not settled there and the DC gain overstates the step. The slow run below predates that
step and used the DC gain throughout, which took the residual from 36.2 to 18.7 mV and
on by about half a correction. The judged bits are 1100 and
1010 patterns, after a run of ones and a run of zeros with a 100 mV eye that give
the settled h1 share of each summer. The h1 share is the difference of the summer
output between the runs with and without h1.

For every judged decision the bench finds the time after the sampling edge from
which the h1 share in the other summer stays within 5% of its step, adds the 8 ps
aperture of the budget, and adds the shortfall of that half cycle from one UI
(measured on the buffered clock). The loop figure is the worst of these. Wrong
decisions are counted and left out of the timing.

With the idac cells (`make dfe-h1loop CORNER=X`, schematic, run folders
`build/dfe/h1loop_*`), each phase's loop into the other summer:

| Corner, duty | Input residual | Phase 0 to 1: loop, L1 crossing, wrong | Phase 1 to 0: loop, L1 crossing, wrong | CPU |
|---|---|---|---|---|
| slow, 48% | 5.6 mV | 87.8 ps, 2.7 ps, 0 of 10 | 69.1 ps, -10.2 ps, 4 of 11 | 1322 s for both duties |
| slow, 52% | 11.3 mV | not timed: the share is not within its band half a UI after the receiving edge | not timed, the same | |
| tt, 48% | 1.3 mV | 78.4 ps, -1.8 ps, 2 of 10 | 77.7 ps, -11.7 ps, 4 of 11 | 1138 s for both duties |
| tt, 52% | 12.4 mV | 79.5 ps, -2.0 ps, 0 of 10 | 78.0 ps, 3.6 ps, 0 of 11 | |
| tt, 48%, one correction | 21.9 mV | not timed: no right decision flipped | 57.7 ps, -9.2 ps, 4 of 11 | 944 s for both duties |
| tt, 52%, one correction | 17.3 mV | not timed: no right decision flipped | 60.0 ps, -14.1 ps, 4 of 11 | |
| fast, 48% | 0.4 mV | 75.5 ps, 0.6 ps, 0 of 10 | 77.9 ps, 4.6 ps, 0 of 11 | 1236 s for both duties |
| fast, 52% | 10.1 mV | 76.0 ps, 1.8 ps, 0 of 10 | 78.2 ps, -4.1 ps, 0 of 11 | |

The input residual is the farthest that the summer output without h1 lies from its
target at a judged sampling edge. The tt run with one correction predates the repeated
correction, so its residual is larger than the 20 mV eye and its wrong decisions and
untimed loops say more about the stimulus than about the loop. With the repeated correction
tt reads 79.5 ps, with 6 wrong decisions at 48% duty (run folder
`build/dfe/h1loop_corrected/h1loop_tt_25C`). At slow the loop is 87.8 ps against 56.25 ps, and
at 52% duty it does not settle at all within the bench's window. Even at fast, with every
decision right and the input within 0.4 mV at 48% duty, the loop is 78.2 ps, because the
h1 share takes 55 to 84 ps after the L1 crossing to settle within 5%. So the settling of
the share, not L1, sets the loop there, and the only change from the ideal sinks is the DAC
cells on the tap emitters and summer outputs. With the
ideal sinks the same bench (one correction) gave:

| Corner, duty, ideal sinks | Loop | Phase | L1 output crossing after the edge | Wrong decisions |
|---|---|---|---|---|
| slow, 48% | 67.0 ps | 0 to 1 | 5.1 ps | 4 of 21 |
| slow, 52% | 59.1 ps | 1 to 0 | -2.6 ps | 0 of 21 |
| tt, 48% | 50.7 ps | 0 to 1 | -2.0 ps | 0 of 21 |
| tt, 48% and 52% | 80.8 and 80.9 ps | 1 to 0 | -5.6 and -10.7 ps | 0 of 21 |

The tt figure from phase 1 to 0 is nearly the same at both duty cycles and comes from one
bit (24), where the h1 share settles about 15 mV beyond the level read in the run of
ones ahead of the patterns, just outside the 5% band. The share is a difference of two
runs whose L1 decisions differ, so it carries their kickback; that figure is more
likely a limit of the method than of the loop, and it is not resolved.

At slow the loop is limited by L1's regeneration from a marginal input while the
buffered clock swings (about 20 ps at slow), and then by the summer's own time
constant of 8 to 10 ps. `doc/failures/dfe_core-h1-loop-slow.md` has the attempts.

Isolated pulse, tap current windows in UI after the bit's sampling edge (tap codes
25, 25 and 24, which are 0.4, 0.2 and 0.12 mA, input 400 mVppd; `make dfe-pulse`,
`build/dfe/pulse_tt_25C`, 182 CPU s):

| Bit (phase) | Tap | On | Off | Subtracts at |
|---|---|---|---|---|
| 13 (0) | h1 | -0.36 | 1.21 | +1 |
| 13 (0) | h2 | 0.30 | 2.29 | +2 |
| 13 (0) | h3 | 1.31 | 3.31 | +3 |
| 30 (1) | h1 | -0.36 | 1.22 | +1 |
| 30 (1) | h2 | 0.29 | 2.29 | +2 |
| 30 (1) | h3 | 1.32 | 3.32 | +3 |

With ideal sinks the windows opened 0.04 to 0.11 UI earlier (h1 at -0.47, h2 at 0.25
and h3 at 1.25 UI), so the DAC cells slow the tap pairs by a few picoseconds without
moving any tap off its bit.

The h1 window opens before the bit's own edge because L1 is transparent in the
half cycle before it samples. The early part falls between the receiving
phase's sampling instants, so it does no harm.

### Error decisions

The error-decision bench drives the summer input with a fixed 40-bit pattern at
400 mVppd. Of its 16 phase-0 decisions, 11 are ones, 7 of them after a one and 4
after a zero. With h1 on, the threshold must lie between the ones after a one and
the ones after a zero, and without h1 it must lie under both, so that the error latch
is seen to read the summer output after the taps. The summer levels move with the
corner while the DAC steps do not, so the bench sets its h1 and dLev codes at each
corner from that corner's own levels:

1. Three DC sweeps of the gains deck (base, h1 and dLev at 32 codes) give the summer
   gain, the h1 step at the summer output and the threshold line, which is the summer
   output at which the error preamplifier balances, as a function of the dLev code.
2. A transient at h1 0 and dLev 0 gives the levels of the ones after a one and after a
   zero. Each one is read on `s0` from 22 to 10 ps ahead of its clock crossing, the
   span of the error latch's rising and falling flips in the lane's aperture vernier at
   the three locked corners, and each class is taken at its worst reading.
3. h1 is the smallest code that puts the highest one after a one 30 mV (at the summer
   input) under the lowest one without h1.
4. A transient at that h1 code and dLev 0 gives the ones with h1 on, and dLev is the
   code nearest the middle between the highest one after a one with h1 and the lowest
   one without h1. The threshold therefore sits about 15 mV from each of these, on the
   two tight sides, give or take half a dLev step.
5. The two remaining pairs (h1 0 with that dLev, and both codes on) are run.

The old fixed pair at tt (h1 25, dLev 22), taken against ideal ones of 200 mV and the
gains above, left 19 mV with h1 on and 33 mV without it, so the 15 mV here is the
stricter test.

The check passes when both codes on give no error one after a one and every one after
a zero, the other three pairs give every one as an error one, and every margin is
positive. A margin is the distance of a class's worst reading from the DC threshold
line, referred to the summer input, positive on the expected side. The DC line leaves
out the latch's own dynamic offset, which only the decisions show.

Note that without h1 the ones after a zero are the tight side, not the ones after a
one. At the error latch's early instant the summer is still rising from the zero, and
at tt those ones read 108 to 162 mV at the summer input against 188 to 190 mV after a
one. The old fixed pair (h1 25, dLev 22, about 167 mV) put the threshold above them,
which is why it gave no error one after a zero at tt on the present circuits, and why
fixed codes missed at the slow and fast corners.

From `make dfe-errlevel CORNER=tt`, `slow` and `fast` on 25e4e46's circuits (schematic, run folders
`build/dfe/errlevel_*`). The margins are at the summer input, and "others" are the
pairs h1 0 / dLev 0, h1 on / dLev 0 and h1 0 / dLev on. Only the first row has the idac
cells on the core. The other rows come from the earlier bench with ideal sinks.

| Corner, DAC load | h1, dLev codes | Both on: error ones after a one, margin | h1 0: error ones after a zero, margin | Others all ones | Result | CPU |
|---|---|---|---|---|---|---|
| tt, idac cells | 63, 3 | 7/7, -35.5 mV | 4/4, -28.8 mV | yes | fail | 782 s |
| tt, ideal sinks | 55, 12 | 0/7, 14.7 mV | 4/4, 16.3 mV | yes | pass | 87 s |
| slow, ideal sinks | 58, 7 | 6/7, 12.3 mV | 4/4, 19.9 mV | yes | fail | 109 s |
| fast, ideal sinks | 50, 18 | 0/7, 14.9 mV | 4/4, 16.4 mV | yes | pass | 114 s |

With the idac cells the summer output comes up from a zero much more slowly. In the error
latch's window, 22 to 10 ps ahead of its clock crossing, the ones after a zero read -6.3 to
71.0 mV at the summer input without h1, against 108 to 162 mV with the ideal sinks, while
the ones after a one still read 166 to 188 mV. So h1 runs to its full 63 codes and leaves
the ones after a one at 32 to 58 mV, not 30 mV under the ones after a zero, and the dLev
code centred between the classes (3) sits under both. Both codes on then read 7 of 7 ones
after a one as error ones, and the check fails at tt. The one new load on the summer
outputs is the L1 trim DAC, whose output reaches each summer output through the 5 ohm
wire, so it is the likely cause (the design review's U1 puts 105 to 118 fF there). No run
has separated it from the tap DACs yet, and the slow and fast corners were not run with
the cells.

At slow the ones after a one with h1 on lie 12.3 mV under the DC threshold line and
six of seven still read as error ones. The one that reads right is bit 15, the only one
whose error decision two bits before was a zero. Two measured effects add up there, and
neither is in the DC line (see the failure note on the error latch's decision point when
hot):

- The transient starts from an operating point with the error latch in track and the
  first bit, a one, steering the whole 2 mA tail into one track device. That device
  starts 6.0 K above its partner and is still 4.4 to 5.6 K above it over the judged bits,
  worth 17 to 22 mV at the summer input towards a one. With the kit's self-heating off in
  the track pair alone, a copy of the bench passes at slow.
- The latch remembers its previous decision. The subsampler's first latch starts to track
  as the error latch starts to regenerate, and both it and the error latch's own track
  pair couple the latch outputs back through their base-collector capacitance. Behind
  the preamplifier's gain of 0.33 this moves the point by about 10 mV at the summer
  input towards the decision that the latch holds.

The crossed cases show that the miss follows 105 C rather than the devices.

### Clocked decision point

`make err-point` (`bench/dfe/errpoint.py`) reads where the clocked error latch turns,
on the deck of the error decisions with the taps at zero and dLev at 8 codes. After
256 bits that alternate the phase-0 decisions 100 mV either side of the DC line, so that
both track devices share the same temperature, the summer input steps across the line in
2 mV steps of four decisions each, once upwards and once downwards. The point of each
staircase is the middle between the last level that still reads the old decision and the
first that reads only the new one, and a decision still under 0.1 V half a UI after the
clock counts as half. The centre of the two points is the clocked point's offset from the
DC line, and half their distance is the memory of the decision that the latch holds.

From `make err-point CORNER=tt`, `slow` and `fast` (schematic, run folders
`build/dfe/errpoint_*`), at the summer input:

| Corner | DC line | Point upwards | Point downwards | Centre | Memory | Track pair apart after the preamble | CPU |
|---|---|---|---|---|---|---|---|
| tt | 60.8 mV | +7.0 mV | -9.0 mV | -1.0 mV | 8.0 mV | 0.27 K (3.98 K at the start) | 297 s |
| slow | 73.0 mV | +12.0 mV | -10.0 mV | +1.0 mV | 11.0 mV | 0.14 K (2.55 K at the start) | 398 s |
| fast | 50.2 mV | +3.0 mV | -7.0 mV | -2.0 mV | 5.0 mV | 0.46 K (5.99 K at the start) | 347 s |

So on average the clocked latch decides within 2 mV of its DC line at the three corners,
and the DC line is the right threshold for the bench. What moves the decision is the
memory, which grows as the latch's gain falls with the temperature and lies between 5 and
11 mV. At slow one decision upwards and four downwards were still undecided half a UI after
the clock. The staircase keeps each decision for four clock periods and then moves on, so
a long run of equal decisions also warms one track device, and the memory includes that.


The check fails on a planted fault. Two copies of the bench at tt, each with one line
changed, both gave 7/7 error ones after a one with both codes on and
`error_decisions_right = 0`: one with the sign of dLev reversed in the transients (h1 55,
dLev 12), and one with the error latch on the summer input, ahead of the taps, in the
transients only (h1 50, dLev 14).

## Thermal memory

The kit gives every npn13G2 one thermal node: 3.26 kK/W x (4/Nx)^0.9 behind 1.60 pJ/K x
(Nx/4)^0.95, the same at every corner. That is 11.4 kK/W and 4.9 ns for one stripe and
6.1 kK/W and 5.0 ns for two, so every device of the slicers warms and cools with nearly
the same 5 ns time constant. A conducting hold device of L1 carries the 3 mA tail at
about 0.9 V for the half period that it holds, which warms it some 8 K above its partner
over a long run of equal decisions. Its Vbe then falls by about 1.7 mV/K, so the pair
favours the decision that it has been holding. The track pair and the error latch's
preamplifier warm the same way on the side that the input level steers. Alternating data
warms both sides alike.

### Bench

`bench/memory.sp` is a plain deck for all three slicers at once, and
`bench/memory_fit.py` turns the logs and waveforms into the figures (`make memory
CORNER=...`, run folder `build/memory/CORNER`). `make memory` runs the deck twice, each
time with ones and then zeros. The `both-runs` deck takes the runs of equal decisions,
and the `both-long` deck takes the long runs and the recovery. The two decks are the same
up to the end of the calibration, so they calibrate alike, and the fit checks that. We split
the deck because a whole deck at tt stopped with the HBT NaN in its long runs after about
29 CPU minutes, which lost the recovery that the spacing check needs (failure note "Memory bench:
NaN when the latches start clocking"). A stop now costs one of two shorter decks.
`MEMORY_DECKS` picks other decks (`both` for one whole deck, or `ones zeros`, or
`ones-runs ones-long zeros-runs zeros-long`), `MEMORY_LONG` sets the length of the long
runs in periods (240, 30 ns) and `MEMORY_SPACING` the alternating data between sequences
(240 periods, 30 ns).

| Part | In the deck |
|---|---|
| summer input | 50 ohm a side from the bench at CTLE2's output common mode (vcc - 0.25 V); levels and the alternating data pass 10 ps RCs |
| I clock | an 8 GHz sine through 50 ohm a side into `clk_buffer`, running from time zero |
| `dfe_core` | as in the lane, with `cml_latch` L2 and L3 of both phases on `d0`, `d1` and the tap inputs |
| `err_latch` | on `s0`; in place of `err_subsampler`, 10 fF a side estimated for its first latch's track bases |
| `idac` | all ten at code zero (taps, dLev, trims) |
| bias | `vbn` and `vbnh` from 100 uA into unit diodes with the bias block's capacitors, DAC references from bench sources at the bias block's currents (trims PTAT) |

The bias block and the subsampler are left out, because the PTAT core of the one and the
converter follower of the other stopped the decks with a NaN (failure note "Memory bench: NaN
when the latches start clocking"). How much the lighter load on the error latch's outputs
moves its figures was not measured. The supplies ramp from zero in 20 ns under `uic` with
the clock running, and the data starts at 40 ns.

The 100 uA of a bias diode takes about 100 ns to charge the 10 pF of mirror gates on `vbn`,
so the deck pulls both bias nodes to their settled voltages between 20 and 35 ns, by at most
0.5 mA either way, and then leaves them to the diodes. `bench/memory_bias.sp` finds those
voltages at the corner (an operating point of the two diodes alone), and `make memory`
hands them to the deck. At tt the clock swings 316 mV and L1 371 mV at 47 ns
(`build/memory/start_tt`), against 317 and 369 mV after 180 ns in a run without the pull
(`build/memory/tt_settling`).

A period k holds a decision of L1 1 half a period ahead of those of L1 0 and the error
latch. The alternating data gives every slicer a one in odd periods and a zero in even ones.
A probe holds the summer input at a level for the two UIs ahead of one phase's decision and
lets that slicer decide once. The steps are:

1. Warm-up, 120 periods (15 ns) of alternating data.
2. Calibration, in alternating data, one probe every six or seven periods. For each
   slicer, six probes halve a +-32 mV bracket around its trip, then 20 probes sit 0.1 to
   51.2 mV either side of it. The widest pair was added after the error latch at slow moved
   past 25.6 mV (see the results).
3. Runs of 1, 4, 16 and 31 decisions at +-50 mV, each ended by one probe of phase 0 (L1 0
   and the error latch) or of phase 1 (L1 1) at the slicer's calibration trip. The decision
   before each run is the other one, and 240 periods (30 ns) of alternating data separate
   the sequences.
4. 30 ns at +4 mV (ones) or -4 mV (zeros), ended by one probe of each phase. This is the
   summer input that the offset search sees under mute, a few trim steps from the trip.
5. The recovery: alternating data, with probes of phase 0 at 2, 6, 14, 30, 62 and 126
   periods and of phase 1 at 4, 10, 22, 46 and 94 periods. At tt the probes of phase 0
   turned out to follow the other decision of the alternating data, not the long run's
   own, so the recovery curve tends to minus the single-decision shift and its fit's free
   end value takes that up.

The trip of a probe is read from how fast its latch regenerates: the time from the
buffered clock crossing to where the output difference passes 200 mV, signed by the
decision. The 20 probes of each slicer's sweep map that time to the level's distance from
the trip, by interpolation in the log of the distance and, nearer the trip than any of them,
by the exponential law fitted to the probes within 2.5 mV. The six search probes are left
out: at tt the first ones decided against sweep probes taken 6 ns later and 0.3 mV nearer
the trip (L1 0 read a one at 6.0 mV and then a zero at 6.3 mV), so the trip was still
moving by a few tenths of a millivolt during the calibration. A common drift of this kind
drops out of the shifts, which are differences of trips read through one law. A probe at level x that reads a
distance u puts the trip of its state at x - u. A read at one instant does not serve: 28 ps
after the crossing every output had regenerated to its full swing at -4, 0 and +4 mV.

The transient's step is limited to 5 ps. The earlier tt and fast decks, with a 1 ns limit,
stopped with the HBT NaN in a latch's clock pair. Every stop time of the deck stays under 1 us on a
1 ps grid, because ngspice hands a vector to `stop when` with six significant digits. Each
stop is also set 1 ps after its time, so that a stop which ngspice steps over costs one time
step and not the rest of the run. A stop up to 6 ps late is kept and the latest is reported
(`memory_latest_stop_ps`), since the level then still has 24 ps to settle before the next
edge. A later one voids the run.

### Figures

| Figure | Meaning |
|---|---|
| `SLICER_trip_balanced_mv` | mean of the trips after a single one and a single zero |
| `SLICER_shift_ones_N_mv`, `SLICER_shift_zeros_N_mv` | balanced trip less the trip after N ones, and the trip after N zeros less the balanced trip; positive favours the held decision |
| `SLICER_memory_N_mv` | half the difference of the trips after N zeros and N ones (the mean of the two shifts) |
| `SLICER_asymmetry_N_mv` | mean of the two trips less the balanced trip |
| `..._long_mv` | the same after the long runs |
| `SLICER_recovery_D_mv` | shift left D periods after the long runs, the mean of the two sides |
| `SLICER_tau_ns` | time constant of the recovery (exponential with a free end value) |
| `SLICER_memory_first_mv`, `SLICER_memory_rise_mv` | fit of the memory against run length N as first + rise (1 - exp(-(N - 1) T / tau)) at that tau |
| `SLICER_growth_1_to_31_mv` | memory after 31 decisions less the memory after one, the heating of the longer run |
| `SLICER_electrical_1_mv` | memory after one decision less one period's heat at the fitted law (rise (1 - exp(-T / tau))), so the electrical part of the single-decision shift |
| `SLICER_spacing_left_pct` | share of a shift that the spacing between sequences leaves at that tau; over 5% voids the run |
| `SLICER_calibration_spread_mv` | largest difference of the calibration trips of the decks, which are the same deck to that point (0 expected) |
| `memory_latest_stop_ps` | latest landing of a `.control` stop; over 6 ps voids the run |

`bench/memory_fit.py` prints every figure that it can find and then fails on a voided run,
so that a voided run can still be read.

### Results

With the 240-period spacing the tt corner ran as one whole deck of both sides (schematic,
`build/memory/tt/both`, the deck that `make memory CORNER=tt MEMORY_DECKS=both` assembles). It finished every run
of equal decisions on both sides and then stopped with the HBT NaN in the error latch's
clock pair (`xerr.xq6`) at 668 ns, 16 ns into the long run of ones, after about 29 minutes
on one core. So it has no long runs and no recovery, and L1 1's last probe (31 zeros) falls
past the end of its waveform. The figures come from `python3 bench/memory_fit.py --partial
build/memory/tt/both`, which reads the probes up to the stop and then fails.

| Shift at the summer input at tt, mV (ones / zeros), 240-period spacing | L1 0 | L1 1 | error latch |
|---|---|---|---|
| after 1 decision | 6.99 / 6.99 | 6.68 / 6.68 | 10.55 / 10.55 |
| after 4 | 7.68 / 7.04 | 7.06 / 7.08 | 11.36 / 11.21 |
| after 16 | 8.95 / 8.94 | 8.37 / 8.47 | 12.95 / 12.89 |
| after 31 | 10.12 / 9.91 | 9.71 / no probe | 14.45 / 14.68 |
| growth from 1 to 31 decisions (memory) | 3.03 | 3.03 (ones only) | 4.01 |

The `both-long` deck, which gives the time constants for the spacing check, was not run
in the time left, so the run is not valid. The earlier tt runs below found 8.35 ns for L1 0
and 6.93 ns for the error latch, at which 240 periods leave 2.8% and 1.3% of a shift, and
none for L1 1.

The growth from 1 to 31 decisions is 3.0 mV for both L1 slicers and 4.0 mV for the error
latch, against the 2 mV that the next core is sized for. With the 128-period spacing below
it read 3.07, 3.05 and 4.07 mV, so the shorter spacing had added at most 0.06 mV, much less
than the 0.3 to 0.5 mV that its residual estimate allowed. The shift after a single
decision is nearly all electrical. Fitting the memory against run length at the earlier
time constants (`fit_runs` and `separate` of `bench/memory_fit.py`, by hand, on figures of
two runs) puts one period's heat at 0.13 mV for L1 0 and 0.17 mV for the error latch, so
the electrical part is 6.86 and 10.39 mV. Split this way, the present core misses the 2 mV
by 1.0 to 2.0 mV on the heating alone, and the electrical part comes on top.

#### Earlier runs, 128-period spacing

The tt corner ran through, once for each side (schematic, `build/memory/tt/ones` and
`build/memory/tt/zeros`, 1348 and 1352 CPU s, the decks that `MEMORY_DECKS="ones zeros"
MEMORY_SPACING=128 MEMORY_LONG=1600` now assemble, less the widest calibration pair, with
ngspice started by hand on each so that its log could be followed). Every
stop landed on its time. The fit voids the run: the recovery gives a time constant of 8.35 ns
for L1 0 and 6.93 ns for the error latch, not the 5 ns of the kit's thermal nodes, so the
128 periods between sequences leave 14.7% and 9.9% of a shift (limit 5%), and L1 1's
recovery gives no time constant at all. The figures below are therefore read with that
caveat (`python3 bench/memory_fit.py build/memory/tt/ones build/memory/tt/zeros`, which
prints them and then fails). Each sequence follows one of the same side in these runs, so the
residual adds to the shifts after 16 and 31 decisions, by some 0.3 to 0.5 mV at these
time constants.

| Shift at the summer input, mV (ones / zeros) | L1 0 | L1 1 | error latch |
|---|---|---|---|
| after 1 decision | 7.31 / 7.31 | 7.13 / 7.13 | 10.62 / 10.62 |
| after 4 | 7.54 / 7.36 | 7.41 / 7.43 | 10.87 / 11.38 |
| after 16 | 8.87 / 9.38 | 8.80 / 8.92 | 12.60 / 13.28 |
| after 31 | 10.16 / 10.60 | 10.08 / 10.27 | 14.34 / 15.03 |
| after 200 ns at +-4 mV | 5.07 / 4.94 | 5.02 / 4.97 | 7.47 / 8.06 |
| growth from 1 to 31 decisions (memory) | 3.07 | 3.05 | 4.07 |
| recovery time constant | 8.35 ns | not found | 6.93 ns |

The shift after a single decision is 7 to 11 mV and is electrical, since one decision's
heating is worth well under 0.1 mV by the kit's thermal figures. It is the summer's settling
from the level before, or the held output that the track pair must pull back. The balanced
trip is the mean of the trips after a single one and a single zero (0.14, 0.42 and 0.51 mV).
What grows with the run length is the heating: 3.1 mV for both L1 slicers and 4.1 mV for the
error latch after 31 decisions, so the present core misses the 2 mV that the next one is
sized for by about half again, before the electrical part is counted at all. After 200 ns
at +-4 mV the shift is smaller than after 31 decisions at +-50 mV. We read this as two
effects, not separated: the probe level that follows the long run steps by 4 mV and not
50 mV, so the electrical part is smaller, and at 4 mV the track pair is hardly steered, so
mainly the hold pair warms.

The slow corner ran as one run of both sides with 30 ns long runs (schematic,
`build/memory/slow/both`, 1278 CPU s, started by hand as at tt, the deck that
`MEMORY_DECKS=both MEMORY_SPACING=128` now assembles, less the widest calibration pair). Every stop landed. The run is voided as well: L1 0's time constant of 5.59 ns
leaves 5.7% of a shift across the spacing, L1 1's recovery again gives no time constant,
and the error latch cannot be read at all. After a run of ones its probes at 11.5 mV
regenerate faster than the calibration probe 25.6 mV above its trip, so its trip has moved
by more than the calibration reaches. The L1 figures (`python3 bench/memory_fit.py
build/memory/slow/both`):

| Shift at the summer input at slow, mV (ones / zeros) | L1 0 | L1 1 |
|---|---|---|
| after 1 decision | 9.45 / 9.45 | 9.45 / 9.45 |
| after 4 | 9.92 / 9.97 | 9.98 / 9.94 |
| after 16 | 11.03 / 11.39 | 11.33 / 11.17 |
| after 31 | 12.04 / 12.29 | 12.62 / 12.35 |
| after 30 ns at +-4 mV | 5.97 / 5.77 | 6.10 / 5.99 |
| growth from 1 to 31 decisions (memory) | 2.72 | 3.03 |
| recovery time constant | 5.59 ns | not found |

The fast corner was not measured. Its run (`build/memory/fast/both`) reached 150 ns, through
the calibration and with no NaN, in 603 CPU s, and was stopped because it could not finish
in the time left.

## Open points

- The error latch remembers its previous decision by 8 mV at tt and 11 mV at slow at the
  summer input (`make err-point`), and its track pair warms on the side that it reads most.
  The preamplifier's gain of 0.33 multiplies both by about 2.5, and the threshold range and
  the latch's input common mode leave no room to raise it. The error decisions at slow and
  at every crossed case at 105 C miss for these reasons, and so does the lane's threshold
  check. The speculative core's error latch must answer both.
- The thermal memory grows by 3.0 mV (L1) and 4.0 mV (error latch) from 1 to 31
  decisions at tt with the 240-period spacing, and by 2.7 to 3.0 mV for L1 at slow with
  the 128-period spacing, against 2 mV (see the thermal memory results). No run is valid
  yet: the tt run stopped before its long runs, so it has no time constant for the spacing
  check, and the slow and fast corners have not been run with the longer spacing and the
  wider calibration. `make memory CORNER=X` with its two decks is the next run at each
  corner.
- The direct h1 loop does not close at slow: 87.8 ps against 56.25 ps with the idac
  cells (67.0 ps with the ideal sinks), with wrong decisions at the 48% duty cycle and no
  settled loop at 52%. The usual answer, a speculative first tap, changes
  the plan and waits for its review. The extracted core is not drawn yet.
- Tap pairs are short of headroom when hot or at full-scale codes. A conducting tap
  device has a Vce of its Vbe less the summer drop on its side, whatever vcc is, and
  its base is a latch output whose high level is vcc. With the idac cells and the single-tail CTLEs at tt
  devices (`make headroom`, 1090 CPU s) the lowest is 0.254 V (h2 of phase 1) at 2.375 V
  and 105 C with every tap at full scale, 0.286 V (h3 of phase 0) at 2.625 V and 105 C
  with half-scale codes, and 0.284 V (h3 of phase 0) at 2.375 V and -40 C at full scale,
  against the 0.3 V floor. On the earlier CTLEs the same run read 0.235, 0.274 and
  0.268 V, and with ideal sinks the pending list had 0.195 and 0.229 V at the two hot
  points. Raising it needs a lower
  summer drop (smaller loads, which cost tap range, trim range and the output common
  mode) or tap bases below vcc (a level shift in the latches, which costs their own
  Vbc). Neither is done.
- At full-scale codes the summer's main pair reaches an internal Vbc of +0.79 V (+0.88 V
  with the ideal sinks).
- The L1 track and hold pairs now run inside the model's current range, but their
  internal Vbc (base terminal to the VBIC node collCI) still reaches +0.23 to +0.61 V
  (`make headroom` with the idac cells).
  A conducting hold device has its base on the high output and its collector on the
  low one, so its Vbc is at least the 300 mV swing in this topology; a track device
  has its base on the summer output, which sits above the L1 low level. An emitter
  follower level shift would need two Vbe above the clock pair and its tail, which
  2.375 V does not leave at -40 C.
- The mute switch resistance and the mute common mode were not simulated.
- The isolated-pulse run, the error decisions and the error latch step test were
  repeated at tt on the present circuits, and the error decisions at slow and fast too.
  They were not repeated at the other corners.
- Aperture is taken from the budget (8 ps), not measured.

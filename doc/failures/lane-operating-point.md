# Lane: no operating point for the whole lane

ngspice found no DC operating point for the whole transistor lane at typical.
The first Newton iteration from zero reports a NaN in the HBT temperature
limiter, and dynamic gmin stepping, true gmin stepping and source stepping then
stall on the lane's bistable loops (dividers, latches in hold, the PTAT core and
its start-up, level shifters, CMOS flops). Each block converges alone. The cure
that the first lane bench tried, a `.nodeset` on the bias nets, the level
shifters and the dividers, did not reach the whole lane.

A transient operating point from zero (`optran 0 0 0 1n 3u 0`, every source held
at its value at time zero) worked once on an earlier clone, but on the bench's
own deck it ran 22 CPU minutes and ended with "timestep too small" in the bias
block's PTAT core, and `.option rshunt=1e12` with it, or with a 20 ns supply ramp
(`optran ... 20n`), failed the same way. Plain `op` with `rshunt` still showed the
NaN and ended in the transient operating point.

The smaller decks of the lane bench (summer and threshold sweeps, clock delay)
were no better: with the bias nets as `.nodeset` they converged only by true gmin
stepping at tt, and at the slow corner the summer sweep failed outright. The NaN
message alone proves little, because it also appears in runs that then converge.

## What the bench does now

Every deck of the lane bench powers up from zero under `uic`: the supplies and
`iref` ramp from zero, every other source is static at its value at time zero
(clocks at their starting level, dLev at zero, the sweep input at its first
level, and in the lane deck a transmitter held at a static difference, see the
last section), and 2 us of transient with steps of up to 10 ns let the bias
filters (20 kohm into the 3.75 pF cap and the tail gates) and the DAC references
settle. No operating point is solved.

- The summer and threshold sweeps are a staircase of input levels after the
  power-up, 2 ns a level, read at the end of each level. At tt they match the
  DC sweeps they replace within 0.7% (tap LSB) and 0.2 mV (threshold).
- The clock-delay deck starts its clock 100 ps after the power-up. A pacing
  source with a corner every 2 ps keeps the time points fine there, because the
  step limit of 10 ns holds for the whole run; the buffer and summer delays then
  agree with the earlier DC-started run within 0.01 ps.
- The lane deck powers up alone, and the lane transient then starts Newton from a
  `.nodeset` on every node voltage of the power-up's last point (2046 nodes at
  tt) except the transmitter, channel, pads, `rx_input` and both CTLEs, whose
  nodes settle in nanoseconds. At tt Newton converges with no gmin or source
  stepping in under 30 CPU s (`vbn` 0.625 V).

## What the power-up needs

- A power-up can stop with "timestep too small" in a `cml2cmos` follower
  (`xc2cck.xq2` in the lane, `xcq2` in the subsampler) while vdd passes 0.5 to
  0.9 V. At tt the lane stopped at 10.4 ns of a 20 ns ramp, at 12.3 ns with vdd
  ramped first, at 28 ns with vcc first, at 92 ns of a 200 ns ramp, and with the
  HBTs' self-heating off as well, while a 1 ns ramp went through. The clock deck
  at fast stopped at 3 ns of a 5 ns ramp and went through with a 20 ns ramp. The
  bench therefore tries a 1 ns ramp, then 20 ns, then each with 1 ns steps.
- The whole 2 us: after 600 ns `vbn` was still at 0.455 V, and Newton from that
  point needed true gmin stepping (9 CPU minutes).
- At the slow corner every attempt fails. With its clock static and its circuit
  symmetric, each divider sits exactly on its metastable point through the
  power-up (`k2dp` = `k2dn` to the last digit at 500 ns), and the 4 GHz divider
  tips over near 500 ns. ngspice then stops at 573 ns in `xc2cck.xq2` (1 ns ramp
  and 1 ns steps). The slow sections below show that the dividers are not the
  cause, and that the power-up runs through once the data path is held off its
  balanced point.
- The clocks at the same static level in both the power-up and the lane
  transient. Any difference, such as a sinusoidal clock whose value at time zero
  is not its low level, flips the latches between the two points and Newton
  fails.

The lane transient also keeps its trapezoidal bench clocks. A sinusoidal clock
(no breakpoints, so fewer time points) ended 0.25 ns into the transient with a
NaN in `xc2cck.xq2`, while the trapezoidal clocks ran every test.

The DAC keep-alive that came out of the first search stays: a small equal sink on
both cascode sources of every `idac`, so that no node floats at code zero.

## Slow corner: the power-up stops at one bias state

These runs used the lane bench's own power-up deck at slow (`settle`, as written
by `python3 bench/lane.py lane --corner slow`), run by hand from copies in
`build/clk/`, one change at a time. The first row is the bench's own run in
`build/lane/slow`; the others use trial versions of several leaf cells (not committed), and from the third row on they keep the divider offset of
the second. Each stops with "timestep too small" and the message "The temperature
limiting function received NaN".

| Change to the power-up deck | Stops at |
|---|---|
| none (trapezoidal, 1 ns ramp, 1 ns steps) | 573 ns |
| both latches of each `cml_div2` given a 3% load offset, so that the dividers leave their balanced point as the tails come up (4 GHz divider outputs 58 mV apart at 561 ns, against 0 without it) | 562 ns |
| the same, with gear integration, steps of 10 ns or 1 ns | 562 ns, 574 ns |
| gear with `reltol=1e-4`, with `gmin=1e-10`, with `rshunt=1e9` | 537 ns, 531 ns, 444 ns |
| gear with supplies and `iref` ramped over 200 ns | 559 ns |
| gear with every vdd supply held at zero until 1.2 us | 539 ns |

So neither the dividers' metastable point nor the integration method, the step,
the ramp or the CMOS back end decides it. The bias does. In a copy whose `vbn` and
`vbnh` filter resistors were cut to a quarter (5 kohm), the run stops at 169 to
193 ns instead. With the 20 kohm filter `vbn` follows nearly the same curve in
every run and is at 0.45 to 0.49 V, of its final 0.71 V, where the runs stop. With
KLU in place of the default solver, and with 100 Newton iterations a step instead
of 10, that copy stops at exactly the same time point
(173.677 ns), so a device evaluation returns NaN at that state and no solver
setting avoids it.

The device that ngspice names only reports the NaN. It is the first self-heating
HBT that ngspice evaluates: `xc2cck.xq2` in the lane; a demultiplexer latch
transistor with self-heating off in `cml2cmos`; the PTAT core's diode `xqa` with
self-heating off in every HBT. Replacing the `cml2cmos` level-shift rppd by plain
resistors, or removing its cap_cmim, changed nothing.

Removing blocks from a copy of the lane, with the quick filter, narrowed it down
without naming a device. In copies without the DACs, the error path and the CMOS
back end, the run stops when the DFE core, the L2 and L3 retimers and the 2 GHz
divider are all present, and finishes its 400 ns when the retimers, the 2 GHz
divider or the whole clock chain is removed. A 3% load offset in `cml_latch` and
a clock-pair offset in `cml_div2` did not help. The same power-up of the clock
chain alone (bias block, both buffers, both dividers, two demultiplexers and the
2 GHz converter) runs its 2 us at slow with gear, with either divider.

The same stop is not confined to the slow corner. On the slow models at 25 C
(`option temp=25` in the same deck) the power-up stops at 417 ns. At tt the bench's
first attempt (1 ns ramp, 10 ns steps) runs its 2 us with the committed leaf cells,
but with the trial versions of the leaf cells it stops at
355 ns, at 370 ns with the committed `cml2cmos` and at 837 ns with the committed
`cml_latch`. The power-up from zero is therefore fragile wherever the tails pass
that bias state, and which decks get through depends on small changes in any block.

With every rppd, rhigh and rsil replaced by a plain resistor of about the same
value (a diagnostic copy only), that tt run with the trial versions went through
its 2 us, but the slow run with the committed cells still stopped at 533 ns (20 ns
ramp, 1 ns steps). With self-heating off in every HBT the quick-filter copy at slow
still stopped. So neither the kit's resistor model nor self-heating is the whole
cause, and the MOS models are the part not yet tested.

With a 1 ns ramp the slow power-up stops earlier, during the ramp itself, at 0.64
to 0.68 ns with vcc near 1.5 V. That happened with the committed cells and plain
resistors, and with the trial cells (whose `cml2cmos` takes its level shift from
an rppd divider to vss) with kit or plain resistors and with vdd held at zero until
50 ns. The trial cells also stop at 12.7 ns of a 20 ns ramp.

## Slow corner: the cause

The stop starts as a numerical blow-up at balanced latches, not in one faulty device.
Every CML latch and divider of the lane is sized for 300 mV a side, so each one's hold
pair reaches a loop gain of one at the same share of its tail current (2 VT over
300 mV, about 22% at 105 C). At slow that happens while `vbn` passes 0.45 to 0.49 V.
With an idle transmitter and static clocks the data path is balanced, so its latches
sit on their metastable point as their gain passes one, and from there each has a
mode that grows at a rate λ. The trapezoidal rule's Newton matrix (G + 2C/h) is
singular along that mode where hλ = 2 (1.5 for gear), and with steps of 1 to 10 ns
that is just past unity gain. Near it, one step multiplies a latch's difference by
1/(1 - hλ/2). The truncation-error check does not shorten the step, because the
difference is microvolts on a node whose charge is set by a 2.3 V common mode.

One NaN iterate then ends the run. ngspice keeps the failed iterate in its solution
vector when it rejects a step (its transient loop does not go back to the last
accepted point), and the devices read it back at every retry, so the step shrinks to
1e-21 s. The HBT that ngspice names is only the first
device that checks its inputs for NaN.

These runs used the lane bench's power-up deck at slow with every node saved, one
change at a time, by hand in `build/diag`.

| Run | Result |
|---|---|
| bench deck, 1 ns ramp, 1 ns steps | stops at 573.5 ns with `vbn` 0.485 V. In the last 3 ns the differences of L2 0 and L3 0 grow from 0.6 to 5.1 and 5.5 mV and `s0` from 0.15 to 1.3 mV. No node is outside the rails, and the hottest HBT is 7.7 K above ambient |
| the same with `set ngdebug` | the NaN appears first in the HBT temperature limiter and then in every node |
| the same with a pacing source from 540 ns, so that the steps differ | stops at 513.6 ns with `vbn` 0.467 V |
| one `cml_latch` in hold and one `cml_div2` with a static clock, tail gates ramped from 0.3 to 0.75 V over 1 us, 10 ns steps | runs through. The held latch's difference jumps from 0.003 uV to 2.7 uV in two steps as `vbn` passes 0.49 V, then decays |
| a deck with one of each kit device, ops at ±100 V and then at 0 V | after the first op fails with a NaN, every later op of the run fails, at 0 V too |
| `vbn` and `vbnh` given an `.ic` at their final value | charge sharing with the tail gates takes `vbn` to 0.23 V in the first step. Stops at 391 ns with `vbn` 0.482 V, while the demultiplexer latches (clocked by the balanced 2 GHz divider) change sign every step and grow, as the trapezoidal rule does past hλ = 2 |
| supplies at zero until `iref` alone has charged `vbn` (1 or 1.5 us), then ramped over 1 or 20 ns | stops in the supply ramp with vcc at 0.7 to 1.5 V, the level shifters and the bias start-up moving fastest |
| transmitter held at ±0.2 V EMF a side, 1 ns ramp | stops at 0.83 ns, in the ramp |
| transmitter held at ±0.2 V EMF a side, 20 ns ramp, 10 ns steps | runs its 2 us (`vbn` 0.669 V, `vbnh` 1.170 V). The data-path latches follow their own side from 300 ns on |

The fix is in the power-up. The lane deck now holds the transmitter at half its swing
through the power-up (`POWER_UP_LEVEL` in the lane bench), so the summers, L1, L2, L3
and the demultiplexers leave their balanced point long before their gain passes one,
and their Jacobian keeps its sign. The 2 GHz divider still stays balanced through the
whole 2 us and passed the window without harm in that run. With the held transmitter
the power-up of the lane deck, as the bench writes it, gave these results. They are the
power-up and the operating point only; the lane transients were not run.

| Corner | Power-up | Newton from its last point, idle transmitter |
|---|---|---|
| slow | second attempt (20 ns ramp, 10 ns steps), 66 CPU s, `vbn` 0.669 V | fails, see below |
| tt | first attempt, `vbn` 0.594 V | converges with no gmin or source stepping, 17 CPU s, `vbn` 0.625 V |
| fast | third attempt (20 ns ramp, 1 ns steps), `vbn` 0.536 V | converges with no gmin or source stepping, 28 CPU s, `vbn` 0.555 V |

Still open at slow: Newton from that point. The lane transient starts with an idle
transmitter, and its operating point from the `.nodeset` of the held power-up reports a
singular matrix at an inner node of a CTLE degeneration resistor (`xctle1.xrdn`) at its
first iteration, then fails dynamic and true gmin stepping and goes on into source
stepping. It was stopped by hand after 9 CPU minutes. With the transmitter of the lane
deck held at the same level until its first bit, the first iteration is singular at
`xctle2.xrdn` instead, and dynamic gmin stepping meets the NaN again (stopped after
3 CPU minutes). With every node in the `.nodeset`, the front end and channel included,
there is no singular matrix, but plain Newton does not converge and dynamic gmin
stepping meets the NaN and fails (stopped in true gmin stepping after 9 CPU minutes).
The singular first iteration does not occur at tt or fast. The next thing to try is a
lane transient that needs no operating point: the power-up deck itself going on into
the bit stream, with the clocks starting after the power-up as in the clock-delay deck.


## Slow corner with the repaired cells

With the cells of the third review's repairs (CTLE1, DFE core, latches and CMOS back end),
the slow power-up in a clean-clone `signoff run` went through its 2 us and gave 2096
nodes for the first guess. The lane's transient operating point from that guess then
failed ("Transient op failed, timestep too small", at the bias block's PTAT diode
`xlane.xbias.xqa`), so the slow lane still has no result. Both failures are numerical
and start where balanced latches pass unity loop gain; holding the transmitter at half
its swing through the power-up, and starting the lane transient without a new
operating point, are the next things to try.

## One transient from zero, first trial with a divider kick

A lane deck that solves no operating point at all was first tried by hand, outside the
bench, and that trial deck was not kept. It powered up from zero and went on into the bit
stream in the same transient: for 6 us every signal source was static (the transmitter at
half its swing), and the stimulus started at 6 us. The runs used the logic's codes at each
corner (schematic). Two failures
came up on the way, both at the same device, the follower `xq2` of the `clk2g`
converter `xc2cck`, and both were met in the bench.

| Failure | Cause | Remedy tried |
|---|---|---|
| Timestep too small at 11 to 14 ns of the supply ramp, or at 408 ns, in every attempt at tt, slow and fast (static clocks, transmitter held) | With static clocks the 4 and 2 GHz dividers have no input that tells their sides apart. Their holding latches stay balanced, and the clock converter behind them sits at its switching point while vdd ramps | 20 uA into one output and out of the other of each divider (7.5 mV on the 375 ohm loads) until 1 us before the clocks start, a stand-in for the mismatch and noise that tip them on the chip. The first attempt at tt then ran its 5 us power-up in 104 CPU s. At fast the first three attempts still stopped in the ramp (9.5 to 65 ns, same device) and the fourth, a 1 ns ramp with 1 ns steps, ran through. With a trial two-amplifier `cml2cmos` (not kept) every attempt at tt stopped there (3.9 to 14.5 ns) |
| Timestep too small at 6.001 us, the first clock edges (tt), and at 6.004 us with 5 ps breakpoints over the first 2 ns only | The power-up's 10 ns step limit is still in force once the clocks run | breakpoints every 5 ps from the start of the stimulus to its end |

The tt run with breakpoints over the whole stimulus then ran through, but it is not a
result yet. Its L1 decided every bit (0 errors), and the error latch agreed in both
halves (0 of 114 in the second), but 132 of the 520 stream bits and 44 of the 96
deserialised bits disagreed, about two streams in eight. The kicked dividers start the
1:4 demultiplexers in another phase than the one the bench's fixed stream order
assumes, so two streams arrive a cycle off. The summer eye at the clock crossing read
-21.7 mV at the logic's codes (taps +10, -9, -7), with every L1 decision right, which was
not looked into. The 5 ps breakpoints also double the CPU of the lane transient against
the Newton-started lane (about 90 CPU minutes at tt, power-up included, against 40), because ngspice cuts the
step to a tenth after every breakpoint. The slow run of this deck (logic codes: CTLE 7 and 3, taps +20, -17, -23, dLev 21)
did end: 0 L1 errors, error latch 0 disagreements at zero threshold and 0 in 118 at
dLev, eye 33.6 mV and 0.528 UI at the summer output, 12.86 pJ a bit, pad mean 2.8 mV,
and 8.85 CPU s a compared bit (4602 CPU s in the lane deck), but again 130 stream and 43
deserialised disagreements. Read one by one from the same waveforms, each of the eight
streams carries PRBS7 with no error at both corners, and their offsets run st4, st0,
st5, st1, st6, st2, st7, st3 in consecutive bits, where the bench expects st0, st4, st1,
st5 and so on. So the phase-1 streams lead by one bit: which of the two half-rate
phases the demultiplexers count first follows the dividers' power-up state, and a fixed
order in the bench (or in the logic's gearbox) cannot hold for every state. The fast run
was stopped to leave the cores to CI. The next steps are a stream order that does not
rest on the dividers' start (a bit slip in the gearbox, or the order read from the
divider's state), and a step limit that does not rest on breakpoints.

## The fix: one transient, paced, at full precision

The bench's lane deck now solves no operating point at every corner. The power-up goes on
into the bit stream in one transient, with three changes against the trial above. Every
stimulus time is written at full precision and the transmitter's PWL is shifted with `td=`,
so no clock delay is rounded at the 6 us offset; with that, no divider kick is needed and
the streams come out in the designed order. Two isolated sine nodes pace the steps in place
of breakpoints. The clk2g converter's follower no longer cuts off on a falling edge
(`doc/failures/cml2cmos-follower-cutoff.md`), and the transmitter holds half its swing
through the power-up, which the slow power-up needed with the new converter. Its first
attempt then ran at tt, slow and fast in the clean-clone CI, and every lane carried every bit
in the fixed order (`doc/lane.md`, "Results"). The one-UI order change of the trial was a
capture failure of phase 1, as the fifth review found, not a start state.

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
(idle transmitter, clocks at their starting level, dLev at zero, the sweep input
at its first level), and 2 us of transient with steps of up to 10 ns let the bias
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
  power-up (`k2dp` = `k2dn` to the last digit at 500 ns), its loop gain grows with
  the slowly rising tail current, and the 4 GHz divider finally tips over near
  500 ns. The clock converter, whose inputs are then exactly balanced and whose
  CMOS stages sit at their switching threshold, stops ngspice at 573 ns
  (`xc2cck.xq2`, 1 ns ramp and 1 ns steps). A bench-side way to tip the dividers
  early, or a start-up bias in the divider, is still to be found; until then the
  slow lane has no power-up point.
- The clocks at the same static level in both the power-up and the lane
  transient. Any difference, such as a sinusoidal clock whose value at time zero
  is not its low level, flips the latches between the two points and Newton
  fails.

The lane transient also keeps its trapezoidal bench clocks. A sinusoidal clock
(no breakpoints, so fewer time points) ended 0.25 ns into the transient with a
NaN in `xc2cck.xq2`, while the trapezoidal clocks ran every test.

The DAC keep-alive that came out of the first search stays: a small equal sink on
both cascode sources of every `idac`, so that no node floats at code zero.

# Lane: no operating point for the whole lane

ngspice finds no DC operating point for the whole transistor lane at typical.
Dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all fail, and the first Newton iteration already reports a NaN in
the HBT temperature limiter. Each part converges alone: the lane without its DFE
section (core, retimers, error latch and subsampler) in about 10 s, and the DFE
core with its error latch, bias block and DACs on bench clocks once the bias nets
get a `.nodeset` from the bias block's own solution.

What was tried on the whole lane, each without success: `.nodeset` on the bias
nets, on every bias and DAC node, and on every node from the two converging
halves; nodesets that decide every latch; the tap and threshold codes at zero;
clocks held at their common mode for the operating point; `gmin`, `rshunt`,
`itl1`, `gminsteps`, `srcsteps` and `noopiter` options; the transient operating
point with 1 ps and 5 ps steps; KLU. A power-up ramp from `uic` with the slow
nodes charged fails at its first time point, in the bias block's PTAT core,
because the HBTs' internal nodes start at zero. The lane bench bounds the
transient operating point to 1 ns of 10 ps steps, so that a failing run ends in
minutes.

Bisecting with a reduced deck (DFE core, retimers, error latch, clock buffer,
bias and DACs, front end and channel) found one trigger: the static level
shifters. The reduced deck converges in about 6 s with its CTLE gates and mute
from ideal sources, and fails once all seven come from `lvl_shift`. With a
`.nodeset` on each shifter's inner nodes and outputs, taken from its input code,
the reduced deck converges again in 5 s, so the lane bench now gives the same
first guess. The whole lane still does not converge with it, nor with every shifter replaced
by a fixed gate level, so a second trigger remains in the blocks that the reduced
deck leaves out (dividers, demultiplexers, converters and the CMOS back end).

At the slow corner even the lane bench's clock-delay deck (clock buffer, DFE core,
retimers, error latch, subsampler, bias and DACs) fails its operating point with
the bias first guess, so the slow lane stops before its transistor deck.

One earlier run of the same lane (before the clock buffer, divider, CMOS back-end
and DAC keep-alive changes of the same day) did converge, by dynamic gmin
stepping, and ran 3 ns at about 80 CPU seconds a nanosecond. The cause is still
open; the next step is to bring those changes back one at a time.

The DAC keep-alive that came out of this search stays: a small equal sink on both
cascode sources of every `idac`, so that no node floats at code zero.

# Error latch: a threshold that remembers the bit before

With the logic's codes at tt (CTLE 2 and 7, taps +7, -12, -7, dLev 18) the lane carried every
bit, but `err_threshold_mismatches` read 4 of 108 clear samples in the second half
(`make lane-bench CORNER=tt`, schematic, run folder `build/lane/tt`, recorded). The
staircase puts the decision point at dLev 18 at 171.5 mV of summer output, and all four
samples lay 11 to 16 mV below it, where the error latch still read a one. The fast lane on
the logic's codes (dLev 25) read 7 of 101, and the slow lane 0 of 106. Earlier lanes on the
budget's codes (dLev 24 at tt, point 228 mV) had read 0.

Read from the same waveforms, the latch's decisions near the point do not follow the summer
output at any one instant. No read between 8 ps before the clock crossing and 4 ps after it
puts the four samples above the point. Over the 50 samples within 30 mV of it, the decisions
fit a threshold that moves with the summer output one UI earlier (the other phase's bit),
with a weight of about -0.24 and an offset of 29 mV; that line misses one of the 50. So the
error latch's effective threshold moves by roughly 50 mV with the bit before, which the
static staircase cannot show.

Cause, as far as it is known: memory in the error path's preamplifier or in the threshold
current's injection node, whose settling takes longer than a UI. It was not simulated in
isolation yet.

Not fixed here. The row stays open at tt and fast in `signoff/pending`. The error latch is redrawn
with an input pair on each branch node for the speculative core, and its step response
through the threshold injection is the first thing to measure there.

# Lane bench: the power-up stopped in the clk2g converter

In the clean-clone CI the tt and slow lanes powered up only at their fourth attempt
(1 ns ramp, 1 ns steps over the whole 6 us), and each earlier attempt stopped with
"timestep too small" at `xlane.xc2cck.xq2` after "The temperature limiting function
received NaN". The fourth attempt's 6,000 time points took 319.7 CPU s at tt, against 54.4 s
at the first attempt's 10 ns steps (by hand, the same deck).

**Cause.** The two `cml_div2` dividers have no reset, and during the power-up their
clocks are static. Each one sits on its balanced point, so `k2dp` and `k2dn` were equal
to within 2 pV at 800 ns (tt, the first attempt's settings run by hand to 847 ns). The
`clk2g` converter's pair therefore had no input, and its CMOS chain drifted through its threshold while the bias
came up. At 846 ns its output went from 0 to 0.74 V within one 10 ns step, and in the
first attempt of the bench's own deck the run stopped there, at 847 ns, in the follower
`xc2cck.xq2`. The time of such a stop depends on the step sequence (an earlier by-hand run
at tt stopped at 12.2 ns), because the balanced state is left on rounding noise.

**Fix.** The lane deck now draws 40 uA from each divider's slave output (`xlane.k4dn`,
`xlane.k2dn`) from the start of the supply ramp until 5 us, and releases it over 100 ns.
That is 15 mV on the 375 ohm load, so both dividers come up in a defined state and hold it
once the current is gone, 0.9 us before the clocks start. The stimulus sees no bench
current. The dividers' state at the clock start only decides which half-rate phase the
demultiplexers count first, which the compare reads from the run (doc/lane.md).

With the fix the first attempt (1 ns ramp, 10 ns steps) powered up the tt lane in 54 CPU s
and `clk2g` settled at 1.2 V by 0.8 us. The whole tt lane then ran at its first attempt
with the clean-clone CI's figures (doc/lane.md, "Integration and CPU"). At slow and fast
the same power-up was run alone, on the tt codes and clock phase, to the stimulus start
(60 and 61 CPU s, both dividers at full swing, `clk2g` at vdd); whole lanes at those
corners were not run. The retries stay in the bench.

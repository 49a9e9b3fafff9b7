# cml2cmos: pair gates over the sg13_lv rating at 2.625 V and 105 C

The converter shifted the level D inputs down by a fixed 300 uA in 1.6 kohm below the followers. That drop does not follow `vcc` or the falling Vbe of a hot follower, so at 2.625 V and 105 C the gates of the sg13_lv pair reached 1.342 V with tt devices and 1.396 V with ff devices, over the 1.32 V rating. The fast corner is cold and the slow corner has the lowest `vcc`, so no corner of the testbench saw it.

The shift current sinks are gone. Each follower now drives a 1.6 kohm over 3.2 kohm rppd divider to ground, so the gates sit at two thirds of the follower output and move only two thirds as much with `vcc` and Vbe. The ratio does not depend on the resistor corner. With `make cmos-converter CMOS_STRESS=--stress` (the clock and data converters with the `clk2g` load) at 2.625 V, 1.26 V and 105 C the gates reach 1.272 V with tt devices and 1.271 V with ff devices; the old circuit gave 1.315 V in an earlier version of that deck with tt devices. In the same earlier deck at slow the gates moved up from 0.79 to 1.03 V to 0.85 to 1.11 V, which gives the pair's tail 0.26 V instead of 0.20 V. The level still follows `vcc` (at two thirds of its change), not `vdd`.

The testbench now repeats a short run of the converters at 2.625 V, 1.26 V and 105 C with the corner's devices and checks every terminal pair of every sg13_lv device in it against 1.32 V (`make cmos CORNER=...`); at tt the largest is 1.298 V.

# cml2cmos: one mirror amplifier runs out of headroom at 1.14 V with ss devices

With the gates set from `vdd` (see the failure note on split supplies) the first version kept the old amplifier: one nmos pair with a pmos mirror load, then three inverters skewed to centre the duty cycle. It met the range at tt (50.1%) and with `vdd` at 1.26 V (51.1% at ss, 105 C), but at ss devices with `vdd` at 1.14 V the `clk2g` duty cycle read 61.7% with `vcc` at 2.625 V and 57.4% on the converter driven from `cml_div2` (`bench/cmos/converter.py --corner slow_vcc_high_vdd_low`, run folder `build/conv/new_slow_vcc_high_vdd_low`, schematic).

At 1.14 V the mirror diode, the pair and the tail device share the supply. The tail unit runs at about 0.45 V of overdrive on `vbn`, the diode's Vsg is 0.6 V at 105 C, and the pair's drain on the diode side sat 0.18 V above the tail on average, 0.08 V at its lowest. The mirror's output then rises much more slowly than it falls, and the skewed inverters, which centre tt, cannot follow a skew that only appears at the low supply.

Moving the gate level did not cure it. In a trial deck of the clock converter alone with its `clk2g` load and a 375 ohm source, the duty cycle at ss and 1.14 V stayed between 60 and 69% (105 C) and reached 65 to 76% at -40 C for every reference resistor from 9.6u to 12.4u long, that is for gates from 0.87 to 1.0 V, while tt went from 53.5 to 45.0%.

## Fix

A second mirror amplifier, identical and at the full 400 uA, takes the inputs crossed, so its output has its slow edge where the first has its fast one. Every buffer stage after them is a complementary pair of inverters with weak cross-coupled inverters between the two sides, so that on each edge the fast side pulls the slow one and the two sides cross together. The first version of this (cross-coupled inverters only after the mirror outputs, a single chain after that) made the mirror side symmetric, within 5 ps at every case, but the single chain then skewed by 30 to 70 ps and gave 43.1% at tt and 35.7% at ss with 1.14 V (run folders `build/conv/e_tt` and `build/conv/e_slow_vcc_high_vdd_low`). With all three stages complementary and the second stage at 3u/4.4u, the trial deck read 48.3 to 52.7% over tt, slow, fast, the four split-supply cases and the four earlier crossed cases. The bench figures are in the CMOS back end page.

Two amplifiers at 200 uA each kept the range in the trial deck (44.6 to 53.1%) but added 60 to 65 ps of delay at every case, so both stay at 400 uA.

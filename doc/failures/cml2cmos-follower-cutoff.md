# cml2cmos: emitter followers cut off on falling edges

Whole-lane and power-up runs stopped with "timestep too small" at the emitter follower `xq2` of the clock converter `xc2cck`. Each follower drove the 1.6 kohm over 3.2 kohm rppd divider (about 0.3 mA) and a 96 fF cap_cmim across the upper resistor to the pair's gate. On a falling input edge the emitter had to pull the gate charge back through that capacitor on top of the divider current. The `cml_div2` that feeds `xc2cck` in the lane switches its outputs far faster than the 20 ps testbench sources (about 40 mV/ps at fast in a trial deck), so the follower ran out of current and cut off at every falling edge. A cut-off HBT is where the self-heating evaluation can fail and stop a run.

`make cmos-converter` now also runs a third converter fed from a real `cml_div2` on a 4 GHz CML source (50 ohm, 20 ps edges), with the lane's `clk2g` load (two `cmos_deser18`, six `cmos_deser18_input` and `cmos_clkdiv`). It prints the lowest and mean collector current and the lowest Vbe of both followers of all three converters. Before the fix (same deck, old circuit, run folders `build/before/<corner>`) the followers read as follows.

| Corner | lane drive, lowest / mean current | lane drive, lowest Vbe | 20 ps sources, lowest / mean current | 20 ps sources, lowest Vbe |
|---|---|---|---|---|
| tt | 4 / 315 uA | 0.680 V | 27 / 323 uA | 0.747 V |
| slow | 12 / 268 uA | 0.625 V | 27 / 279 uA | 0.665 V |
| fast | 1 / 368 uA | 0.731 V | 38 / 377 uA | 0.820 V |
| tt, 2.625 V, 1.26 V, 105 C | 18 / 347 uA | 0.631 V | 60 / 358 uA | 0.685 V |
| fast, 2.625 V, 1.26 V, 105 C | 20 / 388 uA | 0.627 V | 86 / 398 uA | 0.690 V |

The worse follower (`xq1`) is shown. The mean is the bias.

## Fix

The speed-up capacitors now go from the follower's base (the CML input) to the gate instead of across the upper resistor. The gate still sees the same capacitive divider on an edge, but its charge now comes from the load resistor and tail of the CML stage that drives the converter, which never cuts off. The follower carries only the divider current. Sizes and supply current are unchanged, so no current is added in the lane. Each output of the CML driver now carries the capacitor in series with the gate, an estimated 20 fF. The effect on the `cml_div2` and `cml_demux12` timing was not simulated apart from this deck, where the divider still divides at every corner.

Other remedies were tried in the same deck at fast. A 48 fF capacitor across the resistor with the divider at 0.6 times its resistance (0.6 mA) still left 57 uA at the lane drive. Without any speed-up capacitor the followers kept 59% of their bias, but the slow duty cycle went to 79%. A current sink at the emitter would put an sg13_lv drain at up to 1.9 V at 2.625 V.

## Results

Schematic, `make cmos-converter` at each corner, run folders `build/cmos/converter_<corner>` and `build/cmos/converter_<corner>_stress` for `CMOS_STRESS=--stress`.

| Corner | lane drive, lowest / mean current | lane drive, lowest Vbe | 20 ps sources, lowest / mean current | `clk2g` duty, 20 ps sources (before) | `clk2g` duty, lane drive (before) | pair gates, highest |
|---|---|---|---|---|---|---|
| tt | 282 / 319 uA | 0.823 V | 285 / 321 uA | 46.1% (46.4%) | 48.9% (47.9%) | 1.150 V |
| slow | 242 / 271 uA | 0.755 V | 245 / 276 uA | 54.1% (55.0%) | 57.3% (56.4%) | 1.116 V |
| fast | 331 / 374 uA | 0.875 V | 331 / 375 uA | 44.6% (44.5%) | 45.0% (44.7%) | 1.192 V |
| tt, 2.625 V, 1.26 V, 105 C | 318 / 353 uA | 0.754 V | 322 / 356 uA | 38.9% (38.8%) | 42.2% (41.7%) | 1.279 V |
| fast, 2.625 V, 1.26 V, 105 C | 356 / 394 uA | 0.749 V | 357 / 396 uA | 36.3% (35.9%) | 36.3% (36.2%) | 1.277 V |

The table shows `xq1` of the lane-driven and of the clock converter. Every follower of the three converters keeps at least 86% of its bias through every edge. The highest gate is read on the converter with 20 ps sources. The lane-driven converter's gates stay lower, at 1.260 V (tt) and 1.258 V (fast) under stress, against 1.266 and 1.267 V with the old circuit in the same deck. Setup and hold at `din` stay at 240 / 256 ps (tt), 242 / 236 ps (slow) and 221 / 258 ps (fast). The clock delay fell by 3 to 4 ps. The duty cycle with 20 ps sources moved into the 45 to 55% range at slow and improved slightly at fast, while it went 0.3 points lower at tt. With the lane drive it went 0.9 points higher at slow, to 57.3%.

The error subsampler's generated copy of the converter has the same change.

The full CMOS testbench at tt (`make cmos CORNER=tt CMOS_WORDS=5`, run folder `build/cmos/tt`) still recovers the words at one offset (10), with a `clk2g` duty cycle of 46.4%, converter delays of 276 / 228 ps, setup and hold at `din` of 240 / 255 ps and converter currents of 0.64 mA (`vcc`) and 0.89 mA (`vdd`) as before. The `rx_err` slot is still not pinned down by four words (lags 12, 27 and 33 match), as with the old circuit, so the run reports a failure. The largest sg13_lv terminal voltage in its stress run is 1.298 V. The slow and fast corners of the full testbench were not run.

## Followers removed

The fix above kept the followers at 86% of their bias in this deck, but whole lanes still stopped in `xlane.xc2cck.xq2`: the clean-clone CI's fast lane stopped at 38.9 ns of its first power-up with the device's temperature NaN, and every earlier stop of the lane named the same follower. The converter now has no HBT at all. Each gate hangs from its CML input through a resistor with a current sink, and the level is set from `vdd` (see the failure note on split supplies), so no device can cut off or reverse between the CML stage and the gates. `bench/cmos/converter.py` still reads every npn13G2 it finds in the converter file and prints none for this one. Its `--power-up` option starts the same deck from zero supplies under `uic` with gear, as the lane does; the runs are listed in the CMOS back end page.

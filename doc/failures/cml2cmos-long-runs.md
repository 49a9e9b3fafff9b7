# cml2cmos: the first edge after a long run came late

Without followers each gate hangs from its input through a 26 kohm resistor with a 96 fF capacitor across it, and a current sink below it. On an edge the capacitors give the gate about three quarters of the input step; the resistor then brings it to the whole step with a time constant of about 3 ns. After a long run of equal bits the gates therefore rest further apart than a clock ever takes them, and the next edge has more to cross. The converter bench sends PRBS7, whose runs are at most seven bits, and did not show it. A trial deck (the data converter from a 600 ohm source with one `cmos_deser18_input` as load, a 1010 pattern, then 31 ones and later 31 zeros, schematic, not committed) did:

| Edge | tt | slow |
|---|---|---|
| in the 1010 pattern | 261 to 268 ps | 334 to 348 ps |
| first edge after 31 equal bits | 324 ps | 406 ps |
| the edge after that | 235 ps | 305 ps |

That is up to 100 ps of data-dependent jitter at `din` at slow, taken out of the deserialiser's capture margin. The lane's streams are PRBS7 in the benches, but real data (and the PRBS31 of the logic's checker) has runs of 31 bits.

## Fix

A 120 kohm rhigh resistor (`xr4`) between the two gates sets the resting difference to the same share of the input as the capacitors give on an edge (a compensated divider; the resistor carries no common-mode current, so the gate level is unchanged). In the same trial deck the first edge after 31 equal bits then comes within 8 ps of the 1010 pattern's delay at tt (275.5 against 261 to 268 ps) and within 5 ps at slow (352 against 335 to 348 ps). Without it, 185 kohm (68u) left 289 ps at tt, still 21 ps late. The clock converter's duty cycle in the trial deck moved by at most 0.3 points. The bench figures of the converter with this resistor are in the CMOS back end page. The same offset showed after a power-up from zero: with the divider's clock held in one state for 200 ns, the converter driven from `cml_div2` read 57.0% over the first 7 ns of clock at tt before this fix (`bench/cmos/converter.py --power-up`, run folder `build/first_cut/powerup_tt`), and 52.2% against 52.0% from Newton after it at ss, 105 C, 2.625 V and 1.14 V (`build/cmos/powerup_slow_vcc_high_vdd_low`).

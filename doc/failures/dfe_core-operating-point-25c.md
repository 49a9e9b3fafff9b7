# dfe_core: no operating point with ss or ff devices at 25 C

At the crossed case slow_passives_bcs (ss devices, hbt wcs, res and cap bcs, 25 C, 1.2 V and 2.5 V) ngspice finds no operating point for any deck that holds `dfe_core`. Newton does not converge, and dynamic gmin, true gmin and source stepping and the transient operating point all fail ("timestep too small"). The log carries the NaN message of the HBT temperature limiter, but so do runs that converge, so it proves little. The benches stop before they measure anything, so `make crossed` gives no figure for the CTLE operating point, the CTLE AC table, the isolated pulse, the error decisions and the h1 loop there. Decks without `dfe_core` converge at the same case (`bench/input.sp`, `cml_latch` alone, the DAC benches, the converters).

Variants of the failing decks narrow it down. `bench/crossed_variants.py` solves the operating point alone of the CTLE deck and of the isolated-pulse deck that `make crossed` wrote, with one setting changed at a time (run folders `build/crossed/variants/*`, schematic):

| Deck | Changed from slow_passives_bcs | Operating point |
|---|---|---|
| CTLE operating point, idle | none | fails |
| | res typ, cap typ or hbt typ (one at a time) | fails |
| | 24 C | fails |
| | 100 gmin and source steps | fails |
| | tt MOS devices | converges (Vce 1.008 / 0.878 V, tail nodes 0.79 / 0.83 V) |
| isolated pulse | none, hbt typ, res typ, 24 C | fails |
| | the locked slow corner at 25 C (ss, wcs, 1.14 V and 2.375 V) | fails |

So at slow_passives_bcs the trigger is the ss MOS models near room temperature, whatever the passives and HBTs. The same decks converge with ss devices at 105 C (the locked slow corner) and at -40 C (slow_cold). ff devices at 25 C are marginal: at fast_passives_wcs the CTLE decks and the isolated pulse converge, but the error-decision bench lost its third deck (h1 code 25 with dLev 0) after two converged, and the h1 loop bench lost its first deck (the summer gain run), so neither gives a figure there. It looks like the convergence failure of the whole lane (`doc/failures/lane-operating-point.md`) showing up in block decks. Nothing here shows that the circuit misbehaves, and nothing shows that it works.

## Fix

The fix is in the benches, not in the circuits. A deck whose run stops for want of an operating point is run again from a power-up from zero under `uic`, by the lane bench's own `run_from_power_up`, and a deck that Newton can solve runs as before, so the locked corners keep their figures. The supplies and the bench's current sources ramp from zero, every other source referred to ground follows `v(vcc)/vcc`, and the stimulus starts 6 us later on breakpoints at the deck's own step. The CTLE operating points are read at the end of the power-up, the AC table seeds Newton with the power-up's node voltages at codes 0, 0, and the summer gain sweeps of the h1 loop bench become a slow ramp after the power-up. The crossed-case page, section Running, gives the details and the comparison of the two starts at tt.

A `.nodeset` from a tt-devices run was not tried, because the power-up needs no second corner and is already how the lane starts. Newton from the power-up's node voltages did converge for the AC table at slow_passives_bcs, so the point the power-up reaches is a DC solution that Newton cannot find from zero.

## Figures with the fix

Run by `make crossed CROSSED_BLOCKS="ctle_op ctle_ac h1loop pulse errlevel" CROSSED_CASES="slow_passives_bcs fast_passives_wcs"` (schematic, run folders `build/crossed/CASE/BLOCK`). At slow_passives_bcs every deck took the power-up start. At fast_passives_wcs every deck converged by Newton on this tree, including the two that had failed before.

| Bench | slow_passives_bcs | fast_passives_wcs |
|---|---|---|
| CTLE operating point | pass, Vce 0.690 to 1.280 V, tail nodes 0.636 to 1.092 V | pass, Vce 0.597 to 1.234 V, tail nodes 0.557 to 1.030 V |
| CTLE AC table | pass, boost 7.0 to 17.2 dB, bandwidth at least 28.0 GHz, ctle1 DC gain -5.89 to -5.83 dB | pass, boost 8.4 to 20.4 dB, bandwidth at least 25.0 GHz, ctle1 DC gain -5.35 to -5.27 dB |
| isolated pulse | pass, taps at 1, 2 and 3 UI, every L1 decision right (63 CPU s) | pass (22 CPU s) |
| error decisions | fail, h1 25 and dLev 22 right (0/7, 4/4), but dLev 22 alone clears the ones after a zero (0/4) (274 CPU s) | fail, the same table (82 CPU s) |
| h1 loop | fail, 80.0 ps, no wrong decision (374 CPU s) | fail, 81.2 ps, 6 wrong decisions, phase 0 to 1 not timed (125 CPU s) |

The idle CTLE point at slow_passives_bcs (Vce 1.017 and 0.878 V, tail nodes 0.791 and 0.834 V) lies close to the tt-devices variant above. The error decisions first gave the same table as at tt on this tree, a miss of the bench's fixed codes. With codes set from the case's own levels the bench still fails here: the error latch is left undecided at bit 31 with a one after a one 13 mV under the threshold line (the crossed-case page, section Error decisions at fixed codes, and the failure note on the error latch's decision point when hot). The h1 loop misses are recorded in the failure note on the h1 loop at the crossed cases.

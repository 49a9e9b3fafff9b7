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

Proposed fix, in the benches and not in the circuits: start these decks from a power-up under `uic`, as the lane bench now does, or from a `.nodeset` taken from the converged tt-devices run of the same deck. Either changes how the benches run at the locked corners too, so the locked-corner figures must be repeated with it.

# cml2cmos: clock duty cycle at the crossed cases

The clock converter misses the 45 to 55% `clk2g` duty cycle at three of the four crossed cases (`make crossed`, `bench/cmos/converter.py`, run folders `build/crossed/CASE/converter`, schematic):

| Case | `clk2g` duty | Pair tail, lowest |
|---|---|---|
| slow_cold (ss, wcs, -40 C, 1.14 V and 2.375 V) | 61.7% | 0.140 V |
| fast_hot_low (ff, bcs, 105 C, 1.14 V and 2.375 V) | 43.7% | 0.359 V |
| fast_passives_wcs (ff, hbt bcs, res and cap wcs, 25 C) | 44.3% | 0.351 V |
| slow_passives_bcs (ss, hbt wcs, res and cap bcs, 25 C) | 51.1% (passes) | 0.251 V |

At -40 C each follower drops about 0.1 V more than at 25 C, and the divider passes two thirds of that to the pair's gates (0.76 to 1.03 V at slow_cold). Cold ss nmos devices need more Vgs, so the 400 uA tail is left with 0.14 V, well under the 0.25 V that the unit device needs. The starved pair then slows the mirror's rising edge much more than its falling edge, which is the failure of `doc/failures/cml2cmos-duty-cycle.md` in a stronger form. The clock tree testbench at slow_cold, where one `cml2cmos` converts the 2 GHz divider output with only its own wire as load, shows the same skew (59.4%, `build/crossed/slow_cold/clocktree/figures.txt`). The two fast cases fail the way the locked fast corner already does (44.8% in the same bench): with fast devices the skewed inverters pull the duty cycle under 45%.

Proposed fix, not tried: lower the tail's saturation voltage at cold (a wider and shorter tail device, or eight units at half the reference current each), so that the slow_cold tail keeps 0.25 V without lifting the gates, which are already at 1.27 V at 2.625 V and 105 C. The fast side needs the duty-cycle fix that the CMOS back end page lists as open (two matched amplifiers with crossed inputs whose outputs are averaged, or a duty-cycle corrector after the converter). Both change `circuits/cml2cmos.sp`, so they are left to the block's owner.

## Outcome

The converter was rebuilt: the gates are set from `vdd` through a resistor and sink from each input, and two mirror amplifiers with crossed inputs feed complementary cross-coupled buffers (see the failure notes on split supplies and on the single mirror's duty cycle). The tail fix proposed above was not needed. At the same four cases `make crossed CROSSED_BLOCKS=converter` (run folders `build/crossed/CASE/converter`, schematic) now reads 52.4% at slow_cold, 48.1% at fast_hot_low, 49.0% at fast_passives_wcs and 49.0% at slow_passives_bcs.

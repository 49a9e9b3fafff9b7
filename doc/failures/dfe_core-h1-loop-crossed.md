# dfe_core: h1 loop at the crossed cases

The h1 loop bench at the crossed case slow_cold (ss devices, wcs passives and HBTs, -40 C, 1.14 V and 2.375 V) gives 75.2 ps against 56.25 ps, with 6 wrong decisions, and the loop from phase 0 to phase 1 could not be timed at either duty cycle because no right decision flipped the h1 pair (`make crossed`, `bench/dfe/h1loop.py`, run folder `build/crossed/slow_cold/h1loop`, schematic). The locked slow corner gives 66.6 ps with 4 wrong decisions.

| Duty | Phase 0 to 1 | Phase 1 to 0 |
|---|---|---|
| 48% | not timed, no right decision flipped | 44.4 ps, 3 of 11 wrong |
| 52% | not timed, no right decision flipped | 75.2 ps, 3 of 11 wrong |

The cause is the one recorded for the slow corner in `doc/failures/dfe_core-h1-loop-slow.md`: at a marginal input L1 regenerates slowly while the buffered clock is still swinging, and the summer then needs its own 8 to 10 ps. Cold makes it worse here. The L1 tails are also known to sit under their 0.3 V floor at 2.375 V and -40 C (`doc/failures/dfe_core-tap-headroom.md`), which is this case's supply and temperature, and a starved tail slows regeneration further. That link is likely but was not measured in this run.

At fast_hot_low (ff devices, bcs passives and HBTs, 105 C, 1.14 V and 2.375 V) the same bench gives 97.6 ps with no wrong decision (run folder `build/crossed/fast_hot_low/h1loop`). Phase 0 to phase 1 reads 44.2 ps at 48% duty and 38.9 ps at 52%. The figure comes from one bit (16) from phase 1 to phase 0, whose h1 share took 120 ps to settle within 5% of its step at both duty cycles. The tt corner has a figure of the same kind (80.6 ps from one bit, phase 1 to 0, no wrong decision), which the DFE page takes to be a limit of the method: the share is the difference of two runs whose L1 decisions differ, so it carries their kickback. The cause at fast_hot_low was not found.

At fast_passives_wcs and slow_passives_bcs the bench first stopped at its first deck without an operating point. With the power-up start (failure note on the operating point of `dfe_core` at 25 C) both give a figure, and both miss (`make crossed CROSSED_BLOCKS=h1loop CROSSED_CASES=...`, run folders `build/crossed/CASE/h1loop`, schematic).

| Case | Duty | Phase 0 to 1 | Phase 1 to 0 |
|---|---|---|---|
| slow_passives_bcs (every deck from a power-up) | 48% | 53.3 ps, 0 of 10 wrong | 80.0 ps (bit 24), 0 of 11 wrong |
| | 52% | 47.8 ps, 0 of 10 wrong | 79.8 ps (bit 24), 0 of 11 wrong |
| fast_passives_wcs (Newton) | 48% | not timed, no right decision flipped | 81.2 ps (bit 24), 3 of 11 wrong |
| | 52% | not timed, no right decision flipped | 81.2 ps (bit 24), 3 of 11 wrong |

At slow_passives_bcs the figure is of the tt kind: no wrong decision, and phase 1 to phase 0 is set by one bit whose summer took 98 ps to settle to 95% of its h1 step at both duty cycles. At fast_passives_wcs the wrong decisions and the untimed phase look like slow_cold, although the devices are ff and the supplies nominal. The summer gain there is 1.446 and the h1 step 184 mV at code 63, against 1.191 and 157 mV at slow_passives_bcs, and the bench scales its input to the same 20 mV half eye at the summer output in both. Why ff devices at 25 C lose decisions that ss devices at 25 C make was not found. The first thing to read is the L1 outputs around the wrong decisions in `h1_full_48`.

Proposed fix: the speculative first tap named in the DFE page's open points, which takes L1's regeneration out of the loop. It changes the plan and waits for its review, as at the slow corner. The fast_hot_low figure first needs the h1 share of bit 16 read from the waveforms, to tell the method from the loop.

# cmos_deser18: nodes of the dynamic deserialiser above the 1.32 V rating

A deck of the fast corner with every node of the dynamic deserialiser saved found 1.808 V across the input pmos of the window flop `h`. The floating high output of the window flop `p` drove the upper nmos of the enable nand. When `h` turned the lower nmos off as the window closed, the nand output and the node between the two devices rose together, and the channel of the upper device lifted `p` to 1.75 V through its gate capacitance. The static cell reached 1.381 V in the same deck. Neither cell was in the testbench's terminal check, which left out every cell on `vdd` alone.

## Fix

`p` now drives the lower device of the nand, whose channel stays at `vss` while `p` floats, and `h` the upper one. `h` floats while the window opens, so it is now pulled down rather than up at that edge, which only slows the enable. This costs no device. In the full testbench at fast (five words, run folder `build/cmos/fast`, schematic) `p` now peaks at 1.442 V and `h` at 1.481 V. Its own stages lift `p` while it floats: the precharge of `p_b` at each falling edge of `ckd` raises it from 1.26 V to 1.35 V through the gate of its output pmos (1.6u since the fix for the cold ss case), and the nand output adds about 60 mV as the window closes (1.41 V).

Small inverters on `p` and `h` ahead of a nor also removed the overshoot, but no output moved at slow (see the failure note on the word window).

## What remains

The testbench now checks every sg13_lv device of the deserialiser in its main run at the corner, and keeps the deserialiser and the divider in its run at 2.625 V, 1.26 V and 105 C. Both fail, and not at `p` any more. The largest voltages sit on the nodes inside series stacks, which float while both devices are off and are kicked past the rails by the gate edges of those devices.

| Run (schematic, five words, the cell as it is) | Largest terminal voltage | Device and node |
|---|---|---|
| fast, main run, `build/cmos/fast` | 1.553 V | `xs02`, `s0_p` at 1.554 V (shift flop input stack) |
| fast, 2.625 V, 1.26 V, 105 C, `build/cmos/fast/stress` | 1.482 V | `xh1` |
| slow, main run, `build/cmos/slow` | 1.419 V | `xp2`, `p_p` at 1.42 V (input stack of `p`) |
| slow, 2.625 V, 1.26 V, 105 C, `build/cmos/slow/stress` | 1.524 V | `xs02` |
| slow_cold, main run, `build/cmos/slow_cold` | 1.436 V | `xs02` |

At 2.625 V, 1.26 V and 105 C with ff devices the worst device is the input pmos of `h` (`xh1`, between the lifted `p` and `h_a`), over 1.32 V for 1.6 ns of the 6 ns run. At fast the stack nodes reach 1.534 V inside `p` (`p_p`), 1.51 to 1.54 V in the pmos stack of every word latch (`w0_p` to `w7_p`) and -0.25 V in the nmos stacks (`s0_n` to `s7_n`, `w0_n`). The static divider `cmos_clkdiv`, which is a generated cell, reaches 1.461 V (tt), 1.477 V (ss) and 1.430 V (ff) in the same 2.625 V, 105 C runs (device `xa0n0`, over 1.32 V for 463 to 609 ps of the 6 ns). So the rule, read at every time point on every internal node, is broken by stacked static logic as well, and it cannot be met by reordering one gate. Whether the rating applies to excursions of a few tens of picoseconds on stack nodes is for the specification to say. The lift of `p` is not such an excursion, because `p` stays high and floating for half of each of four periods a word, and it is still open: a keeper on `p`, or a smaller output pmos with another way to meet the cold ss timing, was not tried in the time. Until then the testbench fails and prints the device.

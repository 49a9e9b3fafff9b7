# cmos_deser18: nodes of the dynamic deserialiser above the 1.32 V rating

A deck of the fast corner with every node of the dynamic deserialiser saved found 1.808 V across the input pmos of the window flop `h`. The floating high output of the window flop `p` drives the upper nmos of the enable nand. When `h` turns the lower nmos off as the window closes, the nand output and the node between the two devices rise together, and the channel of the upper device lifts `p` to 1.75 V through its gate capacitance. The static cell reached 1.381 V in the same deck. The converter bench's terminal check leaves the deserialiser out, so it still passes.

## Tried, not kept

Small inverters on `p` and `h` ahead of the enable removed the overshoot, but no output moved at slow (see the failure note on the word window).

A second version swapped the nand inputs, so that `p` drives the lower device, whose channel stays at `vss` while `p` floats, widened the output pmos of `p` to 1.6u and the input pair of `h` to 1u for the crossed case of ss devices at -40 C, and widened the clocked inverters of the odd latches. With the converter that has followers it recovered the words at tt, slow, fast and that crossed case (`make cmos CMOS_WORDS=5`, schematic), and `p` peaked at 1.442 V at fast. The floating `p` is still lifted to 1.35 V by the precharge of its own stage, and the nodes inside series stacks reach 1.51 to 1.55 V at fast (shift flop input stacks, word latch pmos stacks) and -0.25 V in the nmos stacks. At 2.625 V, 1.26 V and 105 C that cell reached 1.482 V (ff) and 1.524 V (ss), and the generated divider `cmos_clkdiv` 1.430 to 1.477 V, on stack nodes for some hundreds of picoseconds of a 6 ns run. With the present converter (no followers) the same testbench at slow read its word latch window as closing 459 ps after the next shift clock edge, one period late with 41 ps to the edge after, and no lane had run with it. So it was not kept, and the lanes of this tree run the first cell.

## What remains

The lift of `p` is a design item. It floats high for half of each of four periods a word, so it is no short excursion. A keeper on `p`, or a smaller output pmos with another way to meet the cold ss timing, was not tried. The excursions on stack nodes, which the static divider shows too, need a rule for how long a node may sit past the rating before a cell counts as failing. The testbench's terminal check should then take in every cell on `vdd`.

# cmos_deser18: nodes of the dynamic deserialiser above the 1.32 V rating

A deck of the fast corner with every node of the dynamic deserialiser saved found 1.808 V across the input pmos of the window flop `h`. The floating high output of the window flop `p` drives the upper nmos of the enable nand. When `h` turns the lower nmos off as the window closes, the nand output and the node between the two devices rise together, and the channel of the upper device lifts `p` to 1.75 V through its gate capacitance. The static cell reached 1.381 V in the same deck. The converter bench's terminal check leaves the deserialiser out, so it still passes.

## Tried, not kept

Small inverters on `p` and `h` ahead of the enable removed the overshoot, but no output moved at slow (see the failure note on the word window).

A second version swapped the nand inputs, so that `p` drives the lower device, whose channel stays at `vss` while `p` floats, widened the output pmos of `p` to 1.6u and the input pair of `h` to 1u for the crossed case of ss devices at -40 C, and widened the clocked inverters of the odd latches. With the converter that has followers it recovered the words at tt, slow, fast and that crossed case (`make cmos CMOS_WORDS=5`, schematic), and `p` peaked at 1.442 V at fast. The floating `p` is still lifted to 1.35 V by the precharge of its own stage, and the nodes inside series stacks reach 1.51 to 1.55 V at fast (shift flop input stacks, word latch pmos stacks) and -0.25 V in the nmos stacks. At 2.625 V, 1.26 V and 105 C that cell reached 1.482 V (ff) and 1.524 V (ss), and the generated divider `cmos_clkdiv` 1.430 to 1.477 V, on stack nodes for some hundreds of picoseconds of a 6 ns run. With the present converter (no followers) the same testbench at slow read its word latch window as closing 459 ps after the next shift clock edge, one period late with 41 ps to the edge after, and no lane had run with it. So it was not kept, and the lanes of this tree run the first cell.

## Fix of the window flop

The window flop now samples `clk250` from the first inverter `ckw` (the second inverter `ckv` went), so its dynamic output is `pb`, the inverse of the old `p`. One inverter turns it into a static `p` for the nand and a weak keeper (0.15u pmos and nmos, gates on `p`) holds `pb` between clock edges. Nothing that switches reads a floating node of the window flops any more except the nand's lower input `h`, as before. Because `pb` stays still while `ckd` is low, `h` now evaluates from `pb` directly, and its input stage (three devices) went. The cell has 181 MOSFETs against 182.

Two steps did not hold. A keeper on `p` alone, a 0.5u pmos from `vdd` gated by `h`, locked the flop at power-up with `p` high and `h` low, because the flop's 0.4u pull-down could not overcome it. Two inverters between the old `p` and the nand (with a keeper) left `p` at 1.29 V at fast, but at slow the window opened one `clk2g` period late, as a runt of 0.89 V, and no word came out. With the input stage of `h` kept behind the static `p`, the window shut only 4 ps ahead of the next shift clock edge at slow, so the input stage was removed. These were runs of the testbench's deck at fast (6 ns, every node saved) and `python3 bench/cmos/bench.py --corner slow --words 5 --no-stress`, schematic, on copies of the cell.

| Node, schematic | fast before | tt | tt devices, 2.625 V, 1.26 V, 105 C |
|---|---|---|---|
| floating window flop output (`p` before, `pb` now) | 1.752 V | 1.242 V | 1.300 V |
| `p` | | 1.251 V | 1.317 V |
| `h` | -0.20 to 1.43 V | -0.208 to 1.364 V | -0.198 to 1.422 V |

With this cell `make cmos` recovers the words at tt, slow and fast, and the lanes at slow (`signoff sim signoff/lane.toml lane --corner slow`, schematic) and fast (`--corner fast`) each read their 96 deserialised bits with no error.

The tt figures are from `make cmos CORNER=tt` (run folders `build/cmos/tt` and `build/cmos/tt/stress`), the fast figure before the change from the testbench's deck at fast with every node saved. The slow and fast figures are in the CMOS back end document.

## A static rebuild, not kept

The floating nodes are the cause, so a rebuild without them was tried: the shift register, the window and the word latches made of pass gates and inverters, every node driven by a gate or a weak keeper at all times, no device in a stack (208 MOSFETs against 181). With it `make cmos` recovered the words at tt, slow and fast, and the largest terminal pair fell to 1.335 V at tt, 1.273 V at slow (met) and 1.401 V at fast, and to 1.375 to 1.406 V at 2.625 V, 1.26 V and 105 C, because the pass gates still throw 60 to 150 mV onto the nodes they shut. The lane at fast read its 96 deserialised bits with no error. At ss devices and -40 C (`python3 bench/cmos/bench.py --corner slow_cold --words 5 --no-stress`) it lost the words: the enable rose over about 150 ps and a latch node that had to fall stopped at 0.46 to 0.66 V against its keeper, where the dynamic cell still recovers them. A cell that fails at a corner inside the specification's ranges was not kept in place of one that exceeds a rating, so the dynamic cell stays. A sharper enable or a wider latch pass gate is the next step for the static cell.

The divider part of that work was kept. The generated divider had the same fault in two gates: the nmos stack of its and-or-invert gate fell to -0.23 V when `q1n` turned off under an open `q2`, and the pmos stack of its xor rose to 1.53 V at fast. The and-or-invert gate now puts `b` next to the output and `c` next to `vdd`, so its inner nodes float only where the output already sits at the same rail, and the xor is two pass gates. Beside the static cell the divider read 1.335 V at tt, 1.278 V at slow and 1.398 V at fast. Beside the dynamic cell, `python3 bench/cmos/bench.py --corner C --words 5 --no-stress` recovers the words at one offset at tt, fast and slow_cold with the mended divider (clk250 duty 50.0 to 50.1%); this bench does not judge the divider's terminals.

## What remains

The lift of the window flop is gone, but the cell still fails the 1.32 V rating in many places, and `make cmos` says so at every corner. Every dynamic flop in the cell (the eight shift flops, the window flop's own stages and `h`) and every clocked inverter of the word latches has stack or precharge nodes that clock edges push 0.2 to 0.25 V past a rail. Examples at tt: the input stack node of a shift flop (`s0_p`) reaches 1.485 V across `xs02` for up to 146 ps while `ckf` is high, and the nmos stack node of a word latch (`w1_n`) sits near -0.2 V for as long as 2.5 ns after the latch closes, 1.44 V across `xw13`. The flop outputs and `h` also rise to about 1.4 V when a clock edge couples into them. These are not short, and no device count that the lane can afford was found to remove them in the time available. The static inverters reach 1.32 to 1.35 V for under 15 ps on their edges. The generated divider `cmos_clkdiv`, which the testbench prints but does not judge, reaches 1.459 V in the same run.

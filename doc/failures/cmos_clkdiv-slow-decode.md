# cmos_clkdiv: toggle decode too slow at slow, clk125 at twice its rate

The binary counter with its toggle conditions registered one count early still failed at slow. With a clean 2 GHz clock from a 50 ohm source (60 ps edges, ss, 105 C, 1.14 V), a counter flop took 227 ps from its clock to its output, the complement inverter 80 ps more, and the 3-input nand and its inverter another 140 ps. The decode of bit 3 therefore settled 449 ps after the clock edge, after the next edge had already sampled it, so the registered toggle stayed high for two counts and `clk125` toggled at the `clk250` rate.

The divider is now a 4-stage Johnson counter. In legal states every path between its flops is a plain flop-to-flop path except the feedback into the first stage, which is one and-or-invert gate (the inverted last stage, plus a term of q2 and not q1 that only pulls an illegal state back within five counts, checked over all 16 states by enumeration). `clk250` is stage 1. `clk125` is a toggle flop whose enable is registered from a 2-input nor of stages 0 and 3, which is high only in the state before stage 1 rises. At slow the slowest path into a flop now settles about 290 ps after the buffered clock edge, against a 500 ps period.

Found and checked by standalone decks of the divider at tt, slow and fast (clean clock, 200 fF on `clk2g`, 150 fF on `clk250`), then by `make cmos CORNER=slow`.

# cmos_clkdiv: same-cycle toggle decode at slow

The first divider decoded the toggle of bit 3 in the same clock cycle as it was used: flop, 3-input nand, inverter and xor between two flops on a 500 ps clock. At slow the `clk125` edges stood from 38 ps ahead of to 87 ps behind the `clk250` rising edge, varying from count to count while the `clk250` edges did not, which points to that path running into the period. Both toggle conditions are now decoded one count early and held in a flop, so every path between flops has one flop delay and one gate.

# cmos_deser18 and cmos_clkdiv: final version dead at slow

With the registered load select in the deserialiser (its `clk2g` input inverter grown to 3u/6.6u for nineteen flops) and the registered toggle decode in the divider, the full testbench passes at tt and fast but fails at slow. There `clk2g` arrives with 57.2% duty cycle and a 0.09 V low level, `clk125` toggles at the `clk250` rate, and no deserialiser output moves. The earlier versions of both blocks worked at slow with the same converter, so the heavier `clk2g` load and a race inside the flops under slow clock edges are the first suspects. The cause is not yet found and the fix is open.

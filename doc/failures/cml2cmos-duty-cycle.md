# cml2cmos: clock duty cycle over the corners

The second cut (8u mirror pmos, 0.7u/3.2u first inverter, 4u/8u output) gave 50.1% duty cycle on `clk2g` at tt in the full testbench, but at slow its output reached only 0.25 V under the `clk2g` load with 64% duty cycle, and the divider never counted. At slow the 8u mirror diode needs about 0.8 V of Vsg, which pushes the pair towards triode and slows the mirror's rising edge far more than its falling edge. In standalone trials a 16u mirror cut the spread between slow and fast from about 15% to 3%, though centred near 37%, and skewing the first two inverters (0.7u/2.8u, 3u/4u) to recentre it brought part of the spread back. The output stage grew to 10u/22u to reach both rails at slow. The result still misses the range at fast (42.4%) and remains open.

# clk_buffer: slow edges on the latch clock spine

The first buffer had 150 ohm loads at 2 mA and two-stripe followers at 2.5 mA. Into eight latch clock pairs (npn13G2 Nx=2 at 2 mA each) and 30 fF of spine a side, its single-ended 20-80% edges were 16 ps at the slow corner, over the 15 ps target. The rising edge was set by the collector node, whose load is the follower base, and the falling edge by the follower current. The pair now runs at 2.4 mA into 125 ohm and the followers are three-stripe devices at 2.6 mA, which gives 14.3 ps single-ended and 13.1 ps differential at slow, at 1.2 mA more than the budget of both buffers.

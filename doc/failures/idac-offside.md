# idac: off-side node above the sg13_lv rating

With the output cascode gates on a pin lifted by a narrow hv diode (w=2u l=0.5u), the source of the off cascode crept up to about pin - Vth and reached 1.48 V at the slow corner (105 C), above the 1.32 V allowed across the lv sign switch. Moving the sign switch into an hv device instead dropped the summing node to about 0.3 V and cost 30% of full scale at slow. The fix kept the lv sign switch and widened the reference hv diode to w=8u in two fingers so that the pin, and with it the off node, sits lower. The node now peaks at 1.31 V at slow with h1 currents, so the margin is small.

The margin now comes from the keep-alive sinks that the lane's power-up needed (a
w=1u l=8u unit on the common gate at each cascode source, about LSB / 8). They keep
the off cascode conducting, so its source sits one Vgs at that current below the pin
instead of one threshold. `bench/dac/run.py idac` puts the highest lv switch node at
0.99 V at the slow corner (0.86 V at tt, 0.75 V at fast), 0.33 V under the rating.
A larger keep-alive of LSB / 2 gave 0.94 V at slow but slowed the rising step, so
it was not kept.

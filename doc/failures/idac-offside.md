# idac: off-side node above the sg13_lv rating

With the output cascode gates on a pin lifted by a narrow hv diode (w=2u l=0.5u), the source of the off cascode crept up to about pin - Vth and reached 1.48 V at the slow corner (105 C), above the 1.32 V allowed across the lv sign switch. Moving the sign switch into an hv device instead dropped the summing node to about 0.3 V and cost 30% of full scale at slow. The fix kept the lv sign switch and widened the reference hv diode to w=8u in two fingers so that the pin, and with it the off node, sits lower. The node now peaks at 1.31 V at slow with h1 currents, so the margin is small.

# Lane: L1 sampled half a UI early

The lane bench sets the phase of the I clock from the budget's pulse peak, the
summer delay and the clock buffer delay. The budget gives the peak delay from the
middle of the transmitted bit, but the bench added it to the start of the bit, so
the clock reached L1 31.25 ps (half a UI) ahead of the summer eye's centre. The
clock buffer delay was also taken from the buffer's input pins, after the 50 ohm,
while the bench places its source's EMF, which starts its edge 7.5 ps before the
50% point.

A whole-lane run at tt with the old phase (53.05 ps) delivered 76 bit errors in
616. Read at the L1 sampling instants, the summer eye was -26 mV at the clock
crossing and +344 mV 30 ps later.

The sampling instant now counts from the start of the bit (`at_summer` adds half
a UI to the budget's peak delay), the clock buffer delay runs from the source
EMF's 50% point to the buffered crossing (7.3 ps at tt), and the pulse starts half
an edge before the wanted 50% point. At tt the clock phase is now 76.34 ps.

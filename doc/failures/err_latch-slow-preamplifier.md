# err_latch: preamplifier slowed by the DAC outputs

In the first whole-lane run at tt that carried every bit without error, the error
latch disagreed with L1 of phase 0 on 26 of 137 samples while the threshold was
at zero (`err_zero_threshold_mismatches = 26`). Every disagreement was a bit whose
summer output sat at about 150 to 180 mV at the sampling instant, and at no
offset of the sampling instant did the error decisions follow the sign of the
summer output, so the latch was not simply sampling at another time: its input
still carried the bit before.

The dLev and error-trim DACs sank their currents straight from the preamplifier
outputs `pp` and `pn`. Their output devices, sized for up to 1 mA, put about 100
fF on each of those 200 ohm nodes. In a step test with the lane's clock buffer and
DAC loads (a 500 mVppd input step every UI after a long run), the preamplifier
output crossed zero 29 ps after the summer output, and only 84 mV of the 300 mV
it reaches at DC was there 60 ps into the bit. With the DAC outputs held off the
preamplifier, the same step crossed 9.5 ps ahead of the summer output.

The DACs now sink through common-base npn13G2 devices whose bases sit 0.3 V
below vcc (2.9 kohm from vcc into one 100 uA sg13_hv tail unit), so `pp` and `pn`
see only the small collector capacitances. In the same step test the
preamplifier now crosses 9.5 ps ahead of the summer output at tt. The threshold
slope is unchanged (dLev LSB 9.53 mV at the summer output against 9.55 mV before).

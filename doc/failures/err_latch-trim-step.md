# err_latch: error trim step too coarse

The error trim DAC (8 uA a step at 25 C) sank straight through its common-base device
from the preamplifier output. Behind the preamplifier's gain of 0.33 and the summer's
gain, one step moved the threshold by 3.68 mV at the summer input at tt, 3.00 mV at
fast and 4.47 mV at slow, against about 0.8 mV in the plan and 1 mV for the L1 trims.
The common-base device on each side is now a divider: two stripes to the preamplifier
output and five stripes to vcc, on the same base and emitter, so 2/7 of the trim
current moves the threshold. `make dfe-gains` now gives 1.05 mV at tt, 1.27 mV at slow and
0.85 mV at fast, where 63 codes still cover 54 mV at the highest summer gain. The dLev step is
unchanged (7.38 mV at tt). Runs: `build/dfe/gains_*`, schematic.

# Headroom of the CTLE, summer and L1 chain

The chain is rx_input, CTLE1 and CTLE2 at code 0, the DFE core with L2 0 and the error
latch as loads, driven with 4 zeros, 31 ones and 4 zeros at 16 Gb/s and 700 mVppd at the
CTLE1 input. Taps are at half scale (h1 0.5 mA, h2 0.25 mA, h3 0.15 mA) as ideal sinks.
Each point is the typical process with the stated supply and temperature, on schematic,
from `make headroom` (run folders `build/dfe/headroom_*`, 90 CPU seconds in all).

| vcc | Temperature | Highest Vce | Lowest Vce | Lowest tail Vds | Largest sg13_lv terminal voltage | Result |
|---|---|---|---|---|---|---|
| 2.375 V | -40 C | 1.376 V (xerr.xqpa) | 0.365 V (xdfe.xq10a) | 0.289 V (xdfe.xml1) | 0.787 V (xctle1.xmtn) | fail: tail 0.289 V under 0.3 V |
| 2.625 V | -40 C | 1.382 V (xerr.xqpa) | 0.360 V (xdfe.xq10a) | 0.527 V (xdfe.xml1) | 0.983 V (xctle1.xmtn) | pass |
| 2.625 V | 105 C | 1.225 V (xctle1.xq1) | 0.207 V (xdfe.xq31b) | 0.785 V (xctle1.xmtp) | 1.081 V (xctle1.xmtn) | pass |

Limits: Vce at most 1.5 V at every point. At 2.375 V every HBT keeps at least 0.3 V Vce
and every tail at least 0.3 V. No sg13_lv device sees more than 1.32 V between two terminals.
The lowest Vce counts only samples where the device conducts (Vbe within 0.1 V of a 1 mA
stripe), so the off side of a tap pair whose DAC sinks nothing is left out. The first
250 ps, where the bench settles from its operating point, are not judged.

# rx_train: the dithering trim search ran into the offset time-out

With the dither in `rx_offset_cal` and the error latch's search after L1 0's, the
first run of the logic bench's memory case (error latch trip at +19.05 codes, 10 mV
of memory) ended in FROZEN with status 2, the OFFSET_CAL time-out, after 20.1 us
(`+scenario=offset` by hand in `build/cal`, model). The time-out of 2500 cycles
(20 us) had been sized for searches that stop at the flip, all three at once.

A search now takes |k0| + 64 majorities, where k0 is the code of the flip, 9 cycles
each on L1 and 24 on the error latch, and the error latch's search follows L1 0's.
The longest calibration that can succeed has both flips at +-63: 127 x 9 + 127 x 24
cycles of trim searches and 137 of slot search, 4328 cycles (34.6 us). The model
with trips at +62 codes on L1 0 and -62 codes on the error latch left OFFSET_CAL
after 34.69 us (by hand, `build/cal`, model).

## Fix

TIMEOUT_OFFSET's default is now 4500 cycles (36 us). With the CTLE and DFE
time-outs (60 and 40 us) and the 62.5 us PRBS31 window the time-outs add up to
198.5 us, inside the 200 us of the training row. The memory case now passes, and
the `timeout_offset` case (100 cycles) still ends in FROZEN with status 2.

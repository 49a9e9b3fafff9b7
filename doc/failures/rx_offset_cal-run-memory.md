# rx_offset_cal: the trim search stopped late on a slicer with memory

The logic bench's `memory` case gives each slicer a trip that moves 10 mV at the
summer input towards the decision it has been holding (model parameter `memory`),
as the latches' hold pairs do through their self-heating (review W4). The offsets
put the true trips at -14.71, +7.84 and +19.05 trim codes. The search that stopped
at the first step whose majority differed from the one before kept trims 10.29,
9.16 and 9.95 codes away from them, and the case failed those three checks
(`python3 bench/logic.py` on the logic of main before the dither, in a scratch copy
with this model and bench, model). The other 96 checks passed.

The cause is the one seen on the transistor slicers in the offset bench. After a run
of equal decisions the slicer favours the same decision, so its majority turns only
once the trim has gone past the trip by the memory, about 10 codes here, and a
search that stops there keeps that code.

## Fix

The search now goes on past the flip by the same rule until 64 majorities have been
taken, counting the flip's own, and keeps the mean of their codes rounded half up
("Receiver logic", "Offset calibration"). Past the flip the walk turns late in both
directions, so a memory that is alike both ways cancels in the mean. The error
latch's search now starts when L1 0's is done, because it reads the summer output
that L1 0's trim moves. The same case now keeps -14, 7 and 19, 0.71, 0.84 and 0.05
codes from the true trips, and the bench passes 99 checks of 99 (`signoff sim
signoff/lane.toml logic --corner tt -j 1`, run folder `build/signoff/cal_logic`,
model).

## What did not work

The first model of the memory moved the trip in proportion to a low-pass of the
slicer's decisions. With the case's 2 mV rms of noise, the decisions near the trip
pulled the low-pass down and the memory with it, and the old search stopped only
1.6 codes late on the error latch (kept 7 against a trip of 5.43 at 3.68 mV a
code, run by hand in `build/cal`, model), so the case did not show the fault. With
the noise at 1 uV the same case kept 9, as a 10 mV memory should. The model now
moves the trip by the whole memory towards the sign of that low-pass.

The case's error-latch trim step was 3.68 mV, which is the step before the error
trim's divider went in (1.05 mV at tt in the DFE document's gains). At that step
10 mV is less than 3 codes, and the case could not tell the two searches apart by
the 2-code check. The case generator and the committed case now carry 1.05 mV.

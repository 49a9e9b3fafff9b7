# Offset: the trims centre the slicers on the mute level, not on the mission zero

With the offset bench in sign-off, the row `offset_residual` (at most 8 mV) misses at
every corner run (worst 33.52 mV at tt, 46.79 mV at slow and 22.74 mV at fast, all on the error latch of sample 8; within 8 mV in 9 of 29, 2 of 15 and 10 of 15 samples). The trim range is met.

The searches run under mute, and the bench now mutes both CTLEs through `mute_h`, as
the lane top does (the earlier deck held the CTLEs' own mute off, so the search then
saw about 82% of the CTLE offset through the core's mute switch alone). Under mute the
summer input sits at the mute level, the offset of the muted CTLE2 output, and in
mission with the pads at zero it sits at the CTLE offset. Read from the same runs'
waveforms (summer input during the searches, against `summer_zero_mv`), the two differ
by -23.7 to 19.9 mV at tt, -29.2 to 25.0 mV at slow and -18.3 to 15.1 mV at fast (sigma 9.9, 14.3 and 8.9 mV). The trims cancel each slicer's offset against the mute level: the trip
at the kept code lies within 12.3 mV (tt), 17.6 mV (slow) and 4.5 mV (fast) of the mute level, the error latch's trips the farthest (L1 within 7.7, 11.2 and 4.0 mV). The rest of the residual
is the CTLE offset that returns when mute is released.

Nothing was changed to meet the row, because the circuits and the logic belong to other
work. Two remedies are open. The logic can settle dLev at both threshold signs after
adaptation and move the trims by half the difference (second review, S1, on the pending
list as `offset_after_adaptation`). A mute that keeps the CTLE offset at the summer input
(the CTLEs' tails left on, inputs shorted) would let the search see it, but then the
CTLE's share of the input offset must stay the same in mission.

Runs: `signoff sim build/offset/offset.toml offset --corner CORNER --samples N -j 2 --out
build/signoff/offset_CORNER`, 30 samples at tt and 15 at slow and fast, schematic.

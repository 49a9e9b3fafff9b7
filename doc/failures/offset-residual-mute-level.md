# Offset: the trims centre the slicers on the mute level, not on the mission zero

With the offset bench in sign-off, the row `offset_residual` (at most 8 mV) misses at
every corner run (RESIDUAL_FIGURES). The trim range is met.

The searches run under mute, and the bench now mutes both CTLEs through `mute_h`, as
the lane top does (the earlier deck held the CTLEs' own mute off, so the search then
saw about 82% of the CTLE offset through the core's mute switch alone). Under mute the
summer input sits at the mute level, the offset of the muted CTLE2 output, and in
mission with the pads at zero it sits at the CTLE offset. Read from the same runs'
waveforms (summer input during the searches, against `summer_zero_mv`), the two differ
by MUTE_SPLIT. The trims cancel each slicer's offset against the mute level: the trip
at the kept code lies within AGAINST_MUTE of the mute level. The rest of the residual
is the CTLE offset that returns when mute is released.

Nothing was changed to meet the row, because the circuits and the logic belong to other
work. Two remedies are open. The logic can settle dLev at both threshold signs after
adaptation and move the trims by half the difference (second review, S1, on the pending
list as `offset_after_adaptation`). A mute that keeps the CTLE offset at the summer input
(the CTLEs' tails left on, inputs shorted) would let the search see it, but then the
CTLE's share of the input offset must stay the same in mission.

Runs: `signoff sim signoff/lane.toml offset --corner CORNER --samples N -j 2 --out
build/signoff/offset_CORNER`, schematic.

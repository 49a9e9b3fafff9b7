# err_latch: ones under the threshold read as errors when hot

The error-decision bench held h1 at 25 and dLev at 22 codes at every corner. The summer
levels move with the corner while the DAC steps do not, so those codes missed at the
slow and fast corners and at every crossed case, and at tt on the present circuits dLev 22
alone already put the threshold above the ones after a zero (0/4 error ones, where the
DFE page of an earlier tree showed 4/4). That was a bench defect. The bench now sets
both codes from the corner's own summer gain, h1 step, dLev threshold line and summer
levels (rule on the DFE page, section Error decisions), and passes at tt (h1 55, dLev 12)
and fast (h1 50, dLev 18) with 14.9 to 16.5 mV of margin at the summer input on the tight
sides (`make dfe-errlevel CORNER=tt` and `fast`, schematic).

## What stopped

At slow the same rule gives h1 58 and dLev 7. Without h1 the decisions are right (4/4
error ones after a zero, 19.9 mV margin), but with both codes on six of the seven ones
after a one read as error ones, although they lie 12.3 mV (summer input) under the
threshold line (`make dfe-errlevel CORNER=slow`, schematic, run folder
`build/dfe/errlevel_slow_105C`). Read on `s0`, those six sit at 60 to 63 mV of summer
output from 22 to 10 ps ahead of the clock crossing, steady within 3 mV, against 78 mV for
the DC balance point of the error preamplifier at dLev 7. So the instant of the read does
not matter here. The clocked latch decides at least 15 mV (summer output) below the
point where its preamplifier balances with the summer held.

A scan of dLev at h1 58 with the same pattern at slow (the bench's deck, one transient a
code, 25 to 27 CPU s each, run by hand with the bench's functions) puts the clocked point
of these ones between dLev 7 and 8. At dLev 8 (21.4 mV of margin on the DC line) five of
the seven read as zeros and two stay within 25 mV of undecided half a UI after the
clock, and at dLev 10 and 12 all seven read as clear zeros. So at slow the latch's
clocked point lies some 12 to 21 mV (summer input) under its DC line.

At slow_passives_bcs (ss devices, bcs passives, 25 C) the bench chose h1 55 and dLev 11
and the error latch was still undecided (-0.048 V) half a UI after the clock on bit 31,
a one after a one 13 mV under the DC line, so the bench stopped there
(`python3 bench/dfe/errlevel.py --corner slow_passives_bcs`, every deck from a power-up).

The same bench at the crossed cases (`python3 bench/dfe/errlevel.py --corner CASE`,
schematic) shows that the miss follows the temperature more than the devices. It passes
at slow_cold (ss devices, -40 C, h1 58, dLev 10, 17.0 and 14.7 mV) and misses at
fast_hot_low (ff devices, 105 C, h1 49, dLev 14, 6/7 at 14.2 mV), as at both slow
split-supply cases (105 C).

## Measured cause

Two effects add up, and neither is in the DC line, which is the preamplifier's balance with
the latch stage idle.

The first is self-heating of the latch stage's track pair, and in this bench most of it comes
from the operating point. The transient starts from a DC point with the clock static and the
error latch in track, where the first bit (a one, far above the threshold) steers the whole
2 mA tail into one track device (`xq1`). That device then sits 6.0 K above its partner at the
start of the run, and still 4.4 to 5.6 K above it over the judged bits, since the run is only
2.5 ns long against the kit's 5 ns thermal time constant (temperature nodes of `xq1` and
`xq2` read in the bench's transient at h1 58 and dLev 7, slow, by hand). At about 1.6 mV/K
that is 7 to 9 mV of Vbe on the preamplifier output, and behind the preamplifier's gain of
0.33 and the summer's 1.22 it is worth 17 to 22 mV at the summer input, in the direction of a
one. The preamplifier pair starts 2.3 K apart for the same reason, which adds about 3 mV. Three copies of the bench at slow with the kit's self-heating switched off in a few
devices of the error latch (`selft=0`, each a one-line copy, not kept) told the parts
apart. With the track pair alone switched off, the bench passed (0/7 error ones after a one
at the same codes, margin 12.3 mV). With the hold pair alone switched off, it still read 6/7.
With the whole latch stage switched off, it passed.

The second is an electrical memory of the latch's previous decision. A staircase of summer
levels held for four decisions each, across the DC line at dLev 7 at slow, flips to ones at
+11.8 mV and back to zeros at -11.8 mV (summer input, 2 mV steps, the bench's deck, by
hand). So the point centres on the DC line but moves some 12 mV towards the decision the
latch holds. With self-heating off in the whole latch stage it still moves 8 mV. Two kicks
make it up, both read on the preamplifier and latch outputs:

- The subsampler's input latch starts to track on the same clock edge at which the error
  latch starts to regenerate. Its track pair's collectors leave the previous decision and
  couple it back onto the error latch's outputs through their base-collector capacitance,
  while the error latch holds only some 5 to 15 mV there. With the bench's stand-in (a
  `cml_latch`) removed the memory fell from 12 to 6 mV, and with the real subsampler's
  first latch (0.4 mA) in its place it read 10 mV.
- The error latch's own track pair couples the latch outputs onto the preamplifier
  outputs the same way. When the latch resets, the preamplifier output (`pp` less `pn`)
  is kicked 7 to 9 mV towards the held decision, and at the clock crossing it still reads
  1.0 mV higher after an error one than after an error zero at the same summer level.

In the failing case the two add. Six of the seven ones after a one follow an error one two
bits before, and the one that reads right (bit 15) follows an error zero.

`make err-point` (schematic, on 25e4e46's circuits) reads the same staircases after 16 ns of
alternating decisions, which brings the two track devices within 0.5 K of each other. The
clocked point then centres within 2 mV of the DC line at every corner (-1.0 mV at tt,
+1.0 mV at slow, -2.0 mV at fast, summer input), and moves 8.0, 11.0 and 5.0 mV towards the
decision held. So the DC line is the right threshold, and the memory is what the bench's
15 mV margin must cover.

The lane sees the other face of both. In a lane by hand at slow (`signoff sim
signoff/lane.toml lane --corner slow`, schematic, the logic's codes, dLev 16) the error latch
read a one in 4.9% of its decisions, so the track device of the zero side carries the tail in
almost every track phase. All three of its threshold misses (of 108 clear samples) are zeros
read 12.6 to 19.6 mV of summer output above the point, each after an error zero.

The preamplifier's gain of 0.33 is what makes both large. It multiplies every millivolt at
the latch stage by about 2.5 when referred to the summer input, and the threshold range
(1.01 mA of dLev current across the degeneration) and the latch's input common mode leave
no room to raise it by the loads or the degeneration.

## Tried

Two earlier versions of the bench's read window (25 to 5 ps ahead of the crossing)
chose h1 63 with dLev 5 at slow, 4.9 mV under the line, and gave the same 6/7. At tt
the same window gave h1 63 and dLev 9, 8.5 mV under the line, and 6/7 as well, while
the present window's 14.7 mV gives 0/7.

On copies of the error latch at slow, read by the same staircase (half widths of the memory
at the summer input; "first latch" is the real subsampler's first latch as the load, "stand-in"
the bench's `cml_latch`):

| Change | Load | Memory |
|---|---|---|
| none | stand-in | 12 mV |
| none | first latch | 10 mV |
| track pair of four or eight stripes (less self-heating, more coupling) | stand-in | over 16 mV |
| track pair of one stripe | stand-in | 12 to 14 mV |
| latch loads of 100 ohm instead of 150 ohm | stand-in | 14 to 16 mV |
| an off device the size of a track device from each preamplifier output to the latch output on its own side, to cancel the track pair's coupling | first latch | 8 mV |
| the same with track pairs of four and eight stripes | first latch | 6 to 8 mV |

With the four-stripe track pair and the cancelling devices, the error-decision bench at slow
stopped with the error latch undecided at its first judged bit. None of these was kept.

## Next

The latch stage needs gain ahead of it that does not itself warm with the data, or a
subsampler that does not kick the error latch while it regenerates (a later clock for the
subsampler's first latch, or a buffer between them). The bench's start from a DC point with
the whole tail in one track device is harder than anything the lane sees, where the error
latch has clocked for tens of nanoseconds before its decisions count. `make err-point` reads
the clocked point after a balanced preamble, and the speculative core's new error latch
should be judged by it as well as by the error decisions.

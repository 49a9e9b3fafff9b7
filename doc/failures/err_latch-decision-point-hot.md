# err_latch: ones under the threshold read as errors when hot

The error-decision bench held h1 at 25 and dLev at 22 codes at every corner. The summer
levels move with the corner while the DAC steps do not, so those codes missed at the
slow and fast corners and at every crossed case, and at tt on the present circuits dLev 22
alone already put the threshold above the ones after a zero (0/4 error ones, where the
DFE page of an earlier tree showed 4/4). That was a bench defect. The bench now sets
both codes from the corner's own summer gain, h1 step, dLev threshold line and summer
levels (rule on the DFE page, section Error decisions), and passes at tt (h1 55, dLev 12)
and fast (h1 50, dLev 18) with 14.7 to 16.4 mV of margin at the summer input on the tight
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

Not found. The DC line is the gains bench's figure (preamplifier balance in a sweep
with a static clock), which leaves out whatever the latch stage and the clocking add.
The failure note on the error latch's threshold memory already found the clocked
decision point 10 to 15 mV away from the staircase's point at tt in the lane. At slow
the offset is larger than the bench's 15 mV margin.

## Tried

Two earlier versions of the bench's read window (25 to 5 ps ahead of the crossing)
chose h1 63 with dLev 5 at slow, 4.9 mV under the line, and gave the same 6/7. At tt
the same window gave h1 63 and dLev 9, 8.5 mV under the line, and 6/7 as well, while
the present window's 14.7 mV gives 0/7. No circuit was changed.

## Next

Measure the error latch's clocked decision point on a held summer level at the three
corners and compare it with the DC line, so that the bench's threshold line can be the
clocked one. If the offset
is the latch's own, the lane's threshold check and the logic's dLev adaptation see it
too.

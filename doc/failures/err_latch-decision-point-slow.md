# err_latch: ones under the threshold read as errors at slow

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

Measure the error latch's clocked decision point on a held summer level at slow (dLev
steps at fixed h1), and compare it with the DC line at the three corners. If the offset
is the latch's own, the lane's threshold check and the logic's dLev adaptation see it
too.

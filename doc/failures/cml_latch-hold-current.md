# cml_latch: hold pair past its current rating

The headroom bench, once it read every HBT's collector current, found the single-stripe
hold device of L2 0 and of the error latch at up to 3.08 mA at 2.375 V and -40 C, 1.03
of the 3 mA that the npn13G2 model card states for Nx=1. The peak comes as the hold
pair takes the 2 mA tail and the charge of the tail node on the clock edge. The hold
pairs of `cml_latch` and of the latch in `err_latch` now have two stripes (Nx=2).

With the hold pair at two stripes the track device of L2 0 peaks at 3.18 mA at 2.625 V
and -40 C. Two stripes there too cured it, but the heavier L2 input slowed L1, and the
h1 loop at slow and 52% duty went from 58.4 to 69.6 ps, with 7 wrong decisions in place
of 4 over both duty cycles, so the
`cml_latch` track pair was put back to one stripe and the 6% excess stays open (the
error latch's track pair, which loads only its preamplifier, keeps two stripes). Runs:
`make headroom` and `make dfe-h1loop CORNER=slow`, folders `build/dfe/headroom_*` and
`build/dfe/h1loop_slow_105C`, schematic.

## Fix of the track pair

The track device's peak comes as it turns on, while the clock pair crosses. Both clock
devices then carry less than the tail, the tail node dips, and its recharge flows
through the newly opened clock device and the track device on top of the tail current.
In the 2.625 V, -40 C run the tail node fell from 0.77 to 0.68 V and recharged to 0.79 V
within 12 ps, and the track device read 3.18 mA during the recharge.

Four remedies were tried on that point of `make headroom` (peak over the 3 mA rating):

| Change | Peak per rating |
|---|---|
| as before, 2 mA, 20 separate tail units | 1.06 |
| 20 tail units as one device of 20 fingers sharing drains | 0.99 |
| 1.8 mA (18 units) with 167 ohm loads | 0.97 |
| 20 fingers and 20 ohm in each track emitter | 0.96 |
| 100 or 200 ohm in each clock base, 20 fingers | 1.00, 1.01 |
| 1.8 mA, 18 fingers sharing drains, 167 ohm loads (kept) | 0.90 |

Slower clock edges at the clock bases made it worse, because the crossing, and with it
the dip, lasts longer. The emitter resistors bought little. The kept cell holds the
300 mV swing at DC, and every HBT of the bench now stays within its current rating at
every point (0.90 at most, L2 0's track device and the summer's main pair at 0.88).

What it costs, with `make dfe-latch` and `make dfe-h1loop CORNER=slow` (schematic, run
folders `build/dfe/latch_*` and `build/dfe/h1loop_slow_105C`):

| Figure | 2 mA latch | 1.8 mA latch |
|---|---|---|
| clock-to-Q, tt / slow / fast | 8.11 / 10.40 / 6.36 ps | 8.31 / 10.73 / 6.50 ps |
| differential output swing in the latch bench, tt / slow / fast | 354 / 355 / 348 mV | 330 / 341 / 319 mV |
| latch bench vcc current (four latches and the bias) at tt | 8.47 mA | 7.70 mA |
| h1 loop at slow, 48% duty | 67.6 ps, 4 of 21 wrong | 67.0 ps, 4 of 21 wrong |
| h1 loop at slow, 52% duty | 59.0 ps, none wrong | 59.1 ps, none wrong |

The swing in the latch bench is read on toggling data at 8 GHz, where the slower output
settles a little less. The 2 mA h1 figures are from the same core and bench, but Newton
from zero did not find the bench's operating point with the 2 mA latch, so that run was
started from `.nodeset` values taken from the 1.8 mA run's operating point (a by-hand
copy of the bench; the 1.8 mA core gave the same 67.0 ps that way as from zero). The
66.6 ps that the DFE page gave before was read on an earlier core.

# Lane bench: block decks that needed a second or third power-up attempt

**Seen.** In the clean-clone CI of 24dd733 the lane deck powered up at its first attempt at
every corner, but several block decks of the same bench did not. At fast the static DFE
decks with a code on (`summer_tap1` to `summer_tap3` at code 32, `threshold_16`,
`error_trim` and the decision-point sweep `threshold_21_lifted`) stopped in their first
two attempts and ran at the third. At slow `summer_tap1` to `summer_tap3`, `summer_span`,
`threshold_16`, `clock` and `aperture` stopped at least once. Every stop was "timestep too
small" after the HBT temperature function received NaN, and nearly all of them named
`xerr.xq6`, the last HBT of the deck, which is only the first one that ngspice evaluates.

We ran the bench's steps up to the lane transient by hand (the lane bench's own functions,
schematic, one core) and ran single decks with the first attempt alone and every node
saved, to read the nodes that moved fastest before each stop. Three causes turned up.

## Codes held from time zero (fast)

The code pins were DC sources at `{vdd*bit}`, so a DAC had its code from the first time
point while its reference came up with the bias. In `summer_tap1` at fast (h1 at code 32)
the stop came 35.6 ns in. The fastest node was `t1_0p`, the common emitter of the phase-0
h1 pair, falling at 65 V/us. Its bases sat at vcc (2.625 V) with L1 still without tail
current, and with no current drawn the emitter had floated up to 2.13 V, 0.5 V under its
bases. As the DAC reference `nref` rose through its threshold (0.26 V at 30.7 ns), the DAC
began to sink 32 LSBs from that nearly floating node, and within one 10 ns step Newton
was asked to swing it by hundreds of millivolts through an HBT that was turning on. The
other decks showed the same on their own DAC outputs (`t2_0p` at -34 V/us, `thp` at
-16 V/us, `trep` at -27 V/us). At slow the same source kind stopped `threshold_16` 0.28 ns
into the supply ramp, with `dlb4` already at 1.14 V and vdd at 0.32 V.

The logic clears every code at reset and writes the trained codes after the power-up, so
the bench now does the same. Every code pin of the block decks is zero until 5 us
(`CODE_LOAD`, 1 us before the stimulus) and takes its code over 1 ns. The DAC recovers
from a code change within nanoseconds, so the microsecond left is ample. At fast every
block deck then powered up at its first attempt, and the figures that the bench prints
agreed with the retried run to every printed digit (tap LSBs 2.51225, 1.25179 and
0.785606 mV, `threshold_16` 144.295 mV, L1 aperture -4.09441 ps, the same trained codes).

## The error latch balanced in hold (slow)

With the codes loaded late, the static decks at slow still stopped, now 16 to 18 ns into
the sweep (6.0162 to 6.0183 us). At the stop of `summer_span` the error latch's outputs
were 2.218 and 2.217 V. The deck holds the clock static, so the error latch sits in hold
from the ramp on, and it had powered up on its balanced point and stayed there through the
long power-up steps. L1 had decided. Once the sweep's edges shortened the steps, the latch
regenerated (1377 V/us on `ep` and `en` at the last point) and the run stopped.

On the chip mismatch and noise decide such a latch within picoseconds. The bench now stands
in for them with 100 uA into `en`, ramped in from 30 to 40 ns and released from 5.0 to
5.1 us, with the codes' load (`LATCH_START_CURRENT`). The latch then holds its state by
itself. The error latch's outputs are not read in these decks.

L1 of phase 0 holds under the same static clock. With the 20 ns ramp below, the drift
staircases `drift_corner` and `drift_cold` at fast stopped 8 ns into the staircase, with
`d0p` and `d0n` moving at 2500 V/us: L1 had powered up balanced in the same way. It gets
the same start current into `d0n`, and both drift decks then ran at their first attempt.

## The 1 ns supply ramp (slow)

The clock deck at slow stopped 0.70 ns into the 1 ns ramp, naming the subsampler's
`xl3_qf`. The fastest nodes were the error latch's threshold and trim nodes (`thp`, `thn`,
`trep`, `tren`) at 3.5 V/ns, faster than vcc's 2.4 V/ns, as their common-base devices
charged the DAC outputs behind them. The same deck with a 20 ns ramp ran at slow, tt and
fast. The block decks' first attempt is now the 20 ns ramp with 10 ns steps, the former
second attempt, and the 1 ns ramp comes second. The lane deck keeps its own attempts,
whose first is still the 1 ns ramp.

## Result

The lane bench's steps up to the lane transient were run by hand (schematic) at each
corner. At fast, with every change, every deck powered up at its first attempt (no
`power_up_attempts.txt` anywhere). At slow and tt they did so with the error latch's start
current alone, before L1's was added, and trained the codes of the clean-clone CI (3 and 2,
+15, -7, -10, dLev 16, trims 0 at slow, 3 and 1, +11, -11, -11, dLev 18, trims -1 at tt).

The block figures at fast moved by a few hundredths of a percent (L1 aperture -4.100
against -4.094 ps, `threshold_0` 0.26079 against 0.26076 mV), and some drift
coefficients of the model more (the supply coefficient of the h2 step from 0.079 to
0.029 per volt). The logic's training on the model is sensitive to such
changes, and at fast it now ends on CTLE 2 and 4, taps +3, -10, -4, dLev 21, trims -1, -1,
-2, where the CI's run ended on 3 and 0, +9, -11, -10.

## The lane deck on the new codes

The first by-hand lane at fast on these codes (`signoff sim signoff/lane.toml lane
--corner fast`) powered up every block deck at its first attempt, but the lane deck itself
stopped in its first two attempts, the second 16.05 ns into its 20 ns ramp, naming
`xlane.xdm11.xqe6`. The lane deck still held its codes from time zero. With its codes
loaded at 5 us as well, the same deck, rebuilt from that run's codes and clock phase,
powered up through 6 us at its first attempt and ran the first 10 ns of its stimulus
(441.8 CPU s, by hand). The lane deck with its codes loaded at 5 us also powered up to
5.99 us at its first attempt at tt and slow, on the CI's codes of those corners (41.2 and
45.3 CPU s, by hand, the fast run's clock phase).

The whole lane at fast on the finished bench (`signoff sim signoff/lane.toml lane --corner
fast`, schematic, by hand) powered up every deck, the lane deck included, at its first
attempt and wrote no `power_up_attempts.txt`. It carried 0 errors in 520 stream bits and
96 deserialised bits (lane page).

## What did not work

- The latch start current from the beginning of the ramp, either as a plain source or
  in proportion to vcc. At fast `threshold_16` and `summer_span` then stopped 0.73 ns into
  the ramp. Starting it after the ramp holds at all three corners.
- Looking at `xerr.xq6`. It was named at every corner and in every deck, also where the
  fastest nodes were in the DFE core or a DAC.

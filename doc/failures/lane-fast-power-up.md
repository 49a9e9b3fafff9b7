# Lane bench: the fast power-up stopped in the clk2g converter's CMOS stages

**Seen.** At the fast corner (ff, bcs, -40 C, vcc 2.625 V, vdd 1.26 V) the lane deck
powered up only at its fourth attempt, and the first three ended with "tran simulation(s)
aborted". The first attempt (1 ns ramp, 10 ns steps) stopped 217.03 ns into the power-up
with the HBT temperature function's NaN and "timestep too small" in `xlane.xdm11.xqe6`, the
hold-side clock device of latch e in the last 1:2 demultiplexer. tt and slow powered up at
their first attempt.

We reproduced it with the first attempt's lane deck as `python3 bench/lane.py lane --corner
fast` writes it (the clean-clone CI's fast codes and clock phase), run alone to 300 ns with
every node saved: it stopped at the same time point, after 38 CPU s.

## The named device is not the cause

`xlane.xdm11.xqe6` is the last HBT of the netlist, which is the first one that ngspice
evaluates. It is only the first device that reads the NaN, as in the earlier power-up
notes. At the last accepted point it was unremarkable: Vbe 0.806 V, Vce 0.885 V, 0.135 K of
self-heating, and latch e's loads dropped 43 mV each, so its tail carried part of its
current and both halves of the 2 GHz clock were shared. The same device was named when a
trial slow deck stopped 0.70 ns into the supply ramp (below), where nothing in the
demultiplexer was near a limit.

In the stopped run the supplies were at their final values, `vbn` was at 0.329 V of its
final 0.555 V, and the 2 GHz clock (`k2p` less `k2n`) was 25 mV. Every latch of the data
path and the demultiplexers sat within a few millivolts of balance, growing slowly with
the bias. The nodes that moved fastest at the stop were all in the `clk2g` converter
(`xc2cck`, a `cml2cmos`): its inner node `c2` moved at -53 V/us and `d2` at +66 V/us,
where ten points earlier both had moved at under 7 V/us the other way.

## Cause

The converter's input is the 2 GHz divider's slave output, which the bench's divider
start current of 40 uA held 15 mV apart. The converter's two mirror amplifiers then give
outputs (`b` 0.77 V, `b2` 0.92 V) that both lie above the threshold of the inverters
behind them, so both paths ask for a low output while the cross-coupled pair `c`/`c2`
wants them apart. `c` stayed low and `c2` hung at 0.28 to 0.65 V from 50 ns on, pulled up
by the cross-coupled device and down by its own inverter. As the bias rose, `c2` crept
through the threshold of the next stage, and at 217 ns the cross-coupled stages behind it
(`d`/`d2`, then `out`/`out2`) began to regenerate inside a 10 ns step. We did not trace the
failed Newton iterates, but the stop fits what the failure note "Lane: no operating point
for the whole lane" found at slow ("Slow corner: the cause"). A regenerating CMOS latch has
a time constant of picoseconds, so while ngspice cuts the step down from 10 ns the
integration matrix passes through singular along its mode, and one NaN iterate ends the
run.

Two runs confirmed it. With the 40 uA divider start unchanged and a bench sink of 5 uA on
the converter's level-shifted input `sn` only (the divider, the 2 GHz clock and every
demultiplexer unchanged, the clock still 27 mV at 217 ns), the converter's stages were
forced apart by 66 ns and the power-up ran its first microsecond through. With a larger
divider start current the converter decided within 200 ns at every corner and every
first-attempt power-up ran through (below).

## Fix

The lane deck's divider start current is now 120 uA into each divider's slave output
(45 mV on the 375 ohm load), released at 5 us as before. It is still a bench stand-in for
the mismatch and noise that tip the dividers on the chip. The converter gets 42 to 44 mV at
its input, and its CMOS stages are forced over while its amplifiers have a clear input,
instead of creeping through their threshold. The divider state, and so the order of the
streams, has the same sign as before.

First attempt of the lane deck, power-up alone to the stimulus start (6 us, 1 ns ramp,
10 ns steps, the fast lane's codes from the clean-clone CI at every corner), schematic, by hand:

| Divider start | fast | tt | slow |
|---|---|---|---|
| 40 uA (bench before) | stops at 217.03 ns | runs (CI) | runs (CI) |
| 80 uA | runs, 56.8 CPU s | | |
| 120 uA (bench now) | runs, 63.9 CPU s | runs, 58.1 CPU s | runs, 60.8 CPU s |
| 160 uA | | | runs, 58.3 CPU s |
| 250 uA | runs, 57.6 CPU s | runs, 58.2 CPU s | stops at 0.70 ns, in the ramp |

With 120 uA the converter's `d`/`d2` were apart at 54, 67 and 152 ns and `c`/`c2` at 162,
149 and 196 ns (fast, tt, slow), and `vbn` reached 0.555, 0.625 and 0.712 V at 6 us, the
values of the earlier runs. Both dividers kept their full swing after the release.

The whole fast lane with the fix (`signoff sim signoff/lane.toml lane --corner fast`,
schematic, by hand, one core on a loaded machine) powered up at its first attempt and
wrote no `power_up_attempts.txt` for the lane deck. It carried 0 errors in 520 stream bits
and 96 deserialised bits, with a summer eye of 281.2 mV and 0.944 UI and 14.36 pJ a bit,
as in the clean-clone CI. Its lane transient took 1870 CPU s (3.60 s a compared bit). The
tt lane, run beside it the same way, also powered up at its first attempt and gave the
CI's figures (0 errors, 292.4 mV, 0.912 UI, 13.25 pJ) in 1563 CPU s (3.01 s a bit). The
slow lane was not run whole, only its power-up above.

## What did not work

- 250 uA: at slow the first attempt stopped in the 1 ns supply ramp (vcc 1.67 V, vdd
  0.80 V), again naming `xlane.xdm11.xqe6`. The start current ramps with the supplies, and
  a large one disturbs the ramp itself. The window that ran at all three corners is
  80 to 160 uA, and 120 uA sits in its middle.
- Looking for the cause in the demultiplexer. Its latches and clock were no different in
  the run that went through with only the converter's input moved.

The power-up from zero stays fragile wherever a regenerating stage passes its threshold
slowly during the 10 ns steps, so the bench keeps its attempts. A converter whose CMOS
stages power up in a defined state, or follow a small input without contention, would
remove this hazard in the circuit.

## The converter at a small input

A DC deck of one `cml2cmos` (the bench's 100 uA reference on one unit device, both inputs
at vcc - 0.15 V, Newton operating point, schematic, by hand) shows why a small input
makes its first buffer stage contend. At zero input both mirror outputs sit at the
mirror's diode level, and with +15 mV they part by 0.10 to 0.14 V. The inverters behind
them (0.7u/2.8u) switch at a level that does not follow the diode level:

| Case | `b` = `b2` at zero input | First inverter's threshold | `b` / `b2` at +15 mV | `out` at +15 mV |
|---|---|---|---|---|
| tt | 0.597 V | 0.657 V | 0.542 / 0.660 V | high |
| slow | 0.515 V | 0.619 V | 0.471 / 0.570 V | high |
| fast | 0.691 V | 0.698 V | 0.630 / 0.759 V | high |
| slow_cold (ss, -40 C) | 0.458 V | 0.599 V | 0.394 / 0.530 V | low |

At slow and slow_cold both outputs stay under the threshold with 15 mV, so both
inverters drive `c` and `c2` high and the weak cross-coupled pair alone decides. At
slow_cold it decides against the input. At fast the diode level lies 7 mV under the
threshold at full bias, and during the power-up, with less current, it lies above it,
which is the creep of the stopped run. A plain n to p ratio moves the threshold by about
the same amount at every corner, while the gap ranges from 7 to 141 mV, so no ratio
removes the contention. It would take a first stage whose threshold follows the diode
level (for example a pmos on `b` against a current-source load mirrored from the diode,
or a differential comparison of `b` with `b2`). Such a stage adds bias current or a
ratioed pull-down to each side and changes both edges, and its duty and delay would have
to be shown at the corners and the crossed cases. It was not tried, so the bench's
120 uA divider start stays.

# CTLE boost floor and zeros outside the plan's windows

The cascade gave 7.4 to 7.9 dB at 8 GHz over DC at codes 0, 0 over the corners, above the 6 dB bottom of the planned 6 to 14 dB (`make ctle-ac`, schematic). A fit of one zero and two poles to each stage from 100 MHz to 20 GHz (now `make ctle-zeros`) put ctle2's zeros at 2.67 to 4.08 GHz at tt and 2.30 GHz at slow (code 7), under the 3 to 6 GHz window, and ctle1's at 0.36 to 1.43 GHz at tt and 0.30 to 1.73 GHz over the corners, against 0.5 to 1.5 GHz.

## Cause

Most of the floor came from the tails. Each emitter had its own tail, 25 or 30 sg13_lv units behind 200 ohm, and the drain capacitance behind that resistor was an RC branch across the degeneration like a bank bit that is always on. In a trial deck with ideal current sources in place of ctle1's tail devices (bank removed), ctle1 at code 0 went from 2.68 to 0.01 dB at 8 GHz, and the cascade from 7.04 to 4.37 dB. ctle1's bank off-state added another 0.7 dB.

The windows are a matter of spread. With equal time constants in the bank, ctle1's zero moves by (7 x 360 + 500) / (360 + 500), 3.5:1, from code 1 to code 7, and over the corners the fitted zeros move by 0.81 to 1.25 times. The 3:1 window then leaves under 2:1 for the codes. ctle2 has 2:1 for the codes and corners together, so its codes may move the zero by only 1.4:1, where the old bank moved it 1.53:1 and the whole set sat too low.

## Fix

- One tail for each CTLE at the midpoint of the two degeneration halves (12 ohm rppd and 50 units in ctle1, 64 ohm and 60 units in ctle2), which is a differential null. The halves now carry the tail current (6u wide) and were set to 2 x 176 and 2 x 72.7 ohm, which keeps the DC gain at fast where it was (with 2 x 180 ohm the single-tail ctle1 read 0.5 dB less DC gain at tt than the split one). The series resistor keeps the tail node where the split tails had it. ctle1's mute switch is one 6u device on the tail node.
- ctle1's bank: 750/2^k ohm with 133, 192 and 256 fF, so that each bit alone sits at 1.2 GHz at tt and the zero falls to 0.62 GHz only at code 7.
- ctle2: fixed branch 38 ohm with 158 fF, bank 462/2^k ohm with 13 x 2^k fF, all at 6 ps.

After the fix (`make ctle-ac` and `make ctle-zeros` at tt, slow and fast, schematic): 5.06, 5.49 and 4.48 dB at codes 0, 0, 15.69, 15.33 and 15.55 dB at codes 7, 7, bandwidth at least 23.0 GHz, ctle1's zeros 0.508 to 1.482 GHz and ctle2's 3.107 to 5.878 GHz over the three corners. ctle1 keeps only 1.6% at slow and 1.2% at fast. `make mute` reads 0.28, 0.37 and 0.21 mV, `make ctle-op` keeps every CTLE HBT between 0.52 and 1.32 V Vce and every tail node between 0.55 and 1.14 V, and `make budget` meets every rule with 10, 13 and 9 pairs (codes 5, 1, then 5, 0 and 5, 4).

## What did not work

These were trial decks of `make ctle-ac` at tt (and fast where named) on edited copies of the cells, schematic:

- Fingered tail units (ng=2 and ng=4) on the split tails lowered ctle1's code-0 boost by only 0.56 and 0.66 dB.
- Doubled switches in ctle1's bank, to cut the part of the branch resistance that moves over the corners, raised the boost at codes 0, 0 by 0.85 dB and moved the fitted code-1 zero from 1.20 to 1.39 GHz at tt and 1.76 GHz at fast.
- A larger ctle1 bit (850 instead of 750 ohm) left the fitted spread of the zeros where it was (1.91:1), because the fitted zero of a small shelf rises with its resistance, and it cost 0.5 dB at codes 7, 7.
- Fitting each ctle1 code over ctle1 at code 0, to take the parasitic pair out, left errors of 1 to 2 dB, so the fit stays on each stage's own response.

## Front-end deck of the model bench at slow

The first lane run at slow with the single tails (`signoff sim signoff/lane.toml lane --corner slow`, fresh clone) stopped in the model bench's front-end deck (transmitter, channel, both CTLEs and `dfe_core`, codes 5, 0). Its operating point from zero met the HBT temperature limiter's NaN at ctle1's input pair, and dynamic gmin, true gmin, source stepping and the transient operating point all failed (30 CPU s). The AC deck at codes 0, 0 still converges from zero at slow, and with its node voltages as a `.nodeset` the front-end deck's point converged by true gmin stepping in 3 CPU s. The bench already seeded the front-end decks at other temperatures this way, so on this branch it seeded every one of them. The merged tree instead powers every front-end deck up from zero (failure note "Model parameters: the front-end decks started by Newton"), and its slow lane went through that way, so the seed was dropped.

## The lane at slow trained on a weak pair

With the seeded front end the same lane run at slow went through (35 minutes of wall time, 1463 CPU s in the lane transient, fresh clone of 36f3043, schematic): 0 errors in 520 bits and in the 96 deserialiser bits, summer eye 79.3 mV and 0.752 UI, 12.07 pJ a bit. The logic's training on the model, however, ended on CTLE codes 0 and 4 with h2 +8, h3 +8 and dLev 8, where the budget picks 5 and 0. That is the first candidate of the CTLE search, which wins while dLev lags (failure note "CTLE search: the probe's score does not rank the pairs by their eye"). The new table has far less boost there than the old one (6.3 dB at 8 GHz at slow, against 9.4 dB at tt before), so the summer eye fell from 269.5 mV (clean-clone CI of 24dd733) to 79.3 mV, and the model's inner eye, 97.9 mV, is 23.5% above the lane's, over the 20% of the agreement row. The fix belongs in the CTLE search of `rx_train`. A higher floor in the CTLEs would only hide it and would give up the plan's 6 dB bottom.

The model bench at tt on the same cells (`python3 bench/lane.py model --corner tt`) shows the same pattern. Its training ended on codes 2 and 6 (inner eye 171.5 mV) where the budget picks 5 and 6 (323.6 mV). Training took 144.09 us and PRBS31 ran 1.0e6 bits without error, but the tracking margin through the ramp read 66.98% of the trained margin, under the 70% of its row (75.07% on the old cells in the clean-clone CI of 24dd733).

With the logic's eye-ranked CTLE search (failure note "CTLE search: the probe's score does not rank the pairs by their eye") the lane at slow on these cells trained on CTLE 6 and 7 and met every row but the error latch's threshold, with a summer eye of 242.0 mV and 0.864 UI and a model agreement of 13.7% (`signoff sim signoff/lane.toml lane --corner slow`, merged tree, schematic), and the model bench read tracking margins of 74.22%, 75.56% and 74.10% at tt, slow and fast. Both misses above are gone.

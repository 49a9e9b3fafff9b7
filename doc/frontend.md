# Front end and CTLE

The front end is three leaves: `rx_input` (pads, ESD, termination and centre tap), `ctle1` (a low-frequency shelf against the skin-effect tail) and `ctle2` (the high-frequency peaking stage). Both CTLEs are npn13G2 pairs with emitter degeneration and a 3-bit boost bank across the emitters. They couple collector to base: ctle1 drives ctle2's bases, and ctle2 drives the DFE summer's bases.

## Ports

| Block | Ports |
|---|---|
| `rx_input` | `inp inn vct vcc vss` |
| `ctle1`, `ctle2` | `inp inn outp outn sw0 sw1 sw2 vbn vbnh mute vcc vss` |

`sw0` to `sw2` are 2.5 V gates (0 or vcc) from the level shifters, `sw0` the LSB, and code 0 is the least boost. `mute` is a 2.5 V level from its level shifter as well, asserted at vcc and held at 0 in mission; the lane drives both CTLEs from the same `mute_h`. The tails take `vbn`; `vbnh` is kept as a port and is not used inside.

## rx_input

Each pad carries 100 fF of metal (a `cparasitic`, since the kit's bondpad model is empty) and one `diodevdd_2kv` and one `diodevss_2kv`. The diodes add about 48 fF at the pad common mode, so pad and ESD come to about 150 fF a side. The 50 ohm rppd halves (w=10u) meet at `vct`. A 6:1 rppd divider from vcc sets `vct` to 6/7 vcc (2.142 V at 2.5 V) with 1.23 kohm source resistance, bypassed by a 2 pF cap_cmim. The CTLE1 base currents and the mute dividers (see Mute) pull it to 2.128 V at tt in mission and 2.146 V under mute (`make ctle-op`). The transmitter in every bench is DC-coupled with its common mode at `vct`.

## ctle1

| Item | Value | Reason |
|---|---|---|
| pair | npn13G2 Nx=4, 2.5 mA a side | 7 ohm extrinsic emitter resistance |
| loads | 100 ohm rppd | output common mode vcc - 0.25 V |
| degeneration | 2 x 176 ohm rppd, 6u wide | DC gain -5.9 dB at tt, so a run of ones stays inside the summer's linear range; the halves carry the tail current |
| tail | one tail at the degeneration midpoint `em`: 12 ohm rppd to 50 sg13_lv units | the tail's capacitance sits on a differential null, tail node near 0.76 V |
| bank | bit k: 750/2^k ohm (switch included) with 133, 192 and 256 fF | each bit alone puts its zero at 1.2 GHz (tt) |
| switches | sg13_hv_nmos 8u, 16u, 32u at l=0.45u | about 210, 105, 53 ohm at a 2.5 V gate |
| mute steering | npn13G2 Nx=2 on each emitter, bases from a 228 / 124 kohm rhigh divider or a 16u sg13_hv_pmos | see Mute |
| mute tail load | sg13_hv_nmos 6u at l=0.45u from the tail node to vss, gate on `mute` | about 1.8 mA more through the degeneration under mute, see Mute |

Each bank bit is split around its switch (rppd, cap_cmim, switch, cap_cmim, rppd), so that the switch sits at the differential null. Its channel is held at vss by two 20 kohm rhigh resistors, so it sees the full vcc gate drive.

The stage used to have a tail on each emitter behind 200 ohm. The drain capacitance of those tails formed an RC branch across the degeneration of its own, which gave 2.7 dB of boost at 8 GHz at code 0, a third of the cascade's 7.8 dB there. With one tail at the midpoint both emitters see it in common mode only, and code 0 is left with 0.8 dB (failure note "CTLE boost floor and zeros"). The 12 ohm under the midpoint keeps the tail node where the split tails had it.

The bank's bits don't share one time constant. A bank of equal time constants keeps the pole and moves the zero with the code, by (7 x 352 + R) / (352 + R) from code 1 to code 7 for a code-1 branch of R ohm, 3.5:1 for the old 500 ohm bit. The zero's window of 0.5 to 1.5 GHz is 3:1 wide, and the zeros move by 0.81 to 1.25 times from tt to slow and fast, which leaves less than 2:1 for the codes. So each bit is sized to put its own zero at 1.2 GHz, and the zero falls only as the bits add up, to 0.62 GHz at code 7.

At DC the gain is -5.9 dB at tt (-6.1 dB at slow, -5.7 dB at fast, `make ctle-ac`). With one tail the DC gain varies more over the corners than before (the cascade -7.3 to -6.3 dB over the corners against -6.6 to -6.3 dB), so the degeneration was set to keep the fast corner, where the summer compresses first, where it was. The 1.3% compression at 700 mVppd measured with the 100 ohm degeneration is an upper bound; the DC sweep has not been rerun.

## ctle2

| Item | Value | Reason |
|---|---|---|
| pair | npn13G2 Nx=4, 3 mA a side | 600 mVppd into the summer |
| loads | 83 ohm rppd | output common mode vcc - 0.25 V |
| degeneration | 2 x 72.7 ohm rppd, 6u wide | DC gain -0.9 dB, peaking ceiling about 4 |
| tail | one tail at the degeneration midpoint: 64 ohm rppd to 60 sg13_lv units | as in ctle1, tail node near 0.77 V |
| fixed branch | 38 ohm with 158 fF | code-0 zero at 4.9 GHz |
| bank | bit k: 462/2^k ohm (switch included), 13 x 2^k fF | every branch has a 6 ps time constant |
| switches | sg13_hv_nmos 16u, 32u, 64u at l=0.45u | |
| mute steering | as in ctle1, pull-ups 8u, with 20 ohm rppd in each steering emitter | see Mute |

Because every branch has the same time constant, the code moves the zero and leaves the pole. The bank is small beside the fixed branch (91 fF at code 7 against 158 fF), so the zero moves only from 4.9 to 3.7 GHz at tt. The window of 3 to 6 GHz is 2:1 wide, and the zeros move by 0.84 to 1.19 times over the corners, which leaves 1.4:1 for the codes. ctle2 therefore adds only 1.4 dB at 8 GHz from code 0 to code 7, and ctle1 sets most of the range. ctle2 has 10 fF of wire on each output, and every front-end bench loads it with `dfe_core` itself (both summers and its old mute switch, mute off, clock static, taps at zero).

## Measured response

`make ctle-ac CORNER=...` runs one ngspice deck over all 64 code pairs after a small operating-point deck that gives it its first guess (about 15 CPU s with the noise analysis at tt) and writes `build/frontend/ctle_ac_CORNER.npz` with `freq` (10 MHz to 100 GHz, 60 points a decade), `gain` (complex, [ctle1 code, ctle2 code, freq], differential output of ctle2 over the difference at ctle1's bases), `gain_ctle1` (ctle1's output over the same input), and `noise_freq` and `noise_density` (the differential noise density at the summer input for every pair, 10 MHz to 50 GHz). The drive comes through the real pads and termination from a 50 ohm a side source, and ctle2 drives `dfe_core`. Figures from the schematic (the noise column from `make ctle-ac` on this tree, recorded; the earlier table's noise figures were stale):

| Corner | DC gain of the cascade | Boost at 8 GHz, codes 0, 0 | Boost at 8 GHz, codes 7, 7 | Peak at codes 7, 7 | Bandwidth, 3 dB under the peak | Noise at the summer input |
|---|---|---|---|---|---|---|
| tt | -6.8 dB | 5.1 dB | 15.7 dB | 16.8 dB at 13.1 GHz | 28.3 to 55.6 GHz | 0.86 to 1.19 mV rms |
| slow | -7.3 dB | 5.5 dB | 15.3 dB | 15.7 dB at 10.4 GHz | 23.0 to 44.0 GHz | 0.91 to 1.19 mV rms |
| fast | -6.3 dB | 4.5 dB | 15.6 dB | 17.8 dB at 16.5 GHz | 35.0 to 70.3 GHz | 0.79 to 1.15 mV rms |

The cells with a tail on each emitter gave 7.8, 7.9 and 7.4 dB at codes 0, 0 and 18.9, 17.6 and 19.5 dB at codes 7, 7, with 0.86 to 1.42 mV rms of noise. The single tails took most of the low end away, and the noise of the tails and their 200 ohm no longer reaches the output as a difference. The top fell by 2 to 4 dB, because the tail branch no longer adds its boost to every code and ctle2's bank is smaller, and it stays above 14 dB at every corner.

On this table `make budget` picks codes 5, 1 at tt, 5, 0 at slow and 5, 4 at fast (the default summer level of 221.9 mV). The residual beyond h3 is 18.1%, 18.9% and 18.6% of h0, the inner eye 301.3, 286.1 and 309.7 mV, and 10, 13 and 9 pairs meet every rule, against four with the old cells. The signal-level table below is from older cells and has not been rerun.

The deck's cost is almost all operating points. Newton fails from zero on this circuit (the latches of `dfe_core`), and the AC and the noise run of every pair each solve their own point, so the deck used to spend 128 gmin or source stepping runs of about 0.5 s each. The bench now first solves the point at codes 0, 0 in a small deck of its own (`ctle_guess.sp`) and hands every node voltage of it to the 64-pair deck as a `.nodeset` (`nodeset.spice` in the run folder). From there Newton converges in a few iterations at every pair at tt and fast, and no stepping is left in the log. At slow it does not, and gmin stepping from the seed took five times as long as from zero (with the same results within 1e-9), so the bench first solves the seeded point once more at codes 0, 0 (`ctle_seed_check.sp`) and drops the seed when that log shows any stepping or the point fails. Since the mute steering the seeded point fails outright at slow, while stepping from zero converges, so slow runs unseeded (162 and 176 CPU s in two runs on a shared machine). The CPU below is that of the `ctle_ac` step of the model bench (`python3 bench/lane.py model --corner tt --dir DIR`, and the same at fast), before and after the change, from the schematic and recorded by hand. `python3 bench/ctle_ac.py --corner tt` took 14.8 s after it, and 15.9 s with the mute steering.

| Corner | CPU before | CPU after | Largest relative change of any gain or noise density in the npz file |
|---|---|---|---|
| tt | 92.7 s | 15.8 s | 1e-9 |
| fast | 133.5 s | 15.7 s | 2e-7 |

The bandwidth is measured from the peak, because a peaked stage never falls 3 dB under its DC gain near the band. A sweep that ends before the drop is an error, not an infinite bandwidth. Noise is integrated from 10 MHz to 40 GHz, for the budget and the model alike. The full 8 x 8 boost table is printed by the target.

The boost runs from 4.5 to 15.7 dB at 8 GHz over the corners, so it covers the 6 to 14 dB of the plan at every corner.

One lane was run by hand at slow on these cells (`signoff sim signoff/lane.toml lane --corner slow`, fresh clone, schematic) before the logic's eye-ranked CTLE search landed. It was error-free over 520 bits, but the training had ended on CTLE codes 0 and 4, far under the budget's 5 and 0, so the summer eye was 79.3 mV and 0.752 UI and the model's agreement with the lane missed (23.5% against 20%). With the eye-ranked search and the front-end decks powered up from zero, the same command at slow (run folder `build/signoff/lane_slow` of the merged tree) trained on CTLE 6 and 7 with taps +10, -13, -12 and dLev 17, and met every row but the error latch's threshold (5 samples, pending): 0 errors in 520 bits, summer eye 242.0 mV and 0.864 UI, 12.09 pJ a bit, model agreement 13.7%. The model bench on that tree (`python3 bench/lane.py model`) read tracking margins of 74.22%, 75.56% and 74.10% at tt, slow and fast, on CTLE 7 and 4, 7 and 6, and 7 and 7.

### Zeros and poles

`make ctle-zeros` (`bench/ctle_fit.py`) fits one zero and two poles to the magnitude of each stage from 100 MHz to 20 GHz, at every code, on the tables that `make ctle-ac` wrote. ctle1's response is its output over its input with ctle2 at code 0 as its load, and ctle2's is the cascade over ctle1's output with ctle1 at code 0. The higher pole stands in for the roll-off and the loads and is not listed. The target prints the table below for each corner it is given, with every code outside the plan's windows, and fails if any is. Schematic, tt:

| Code | ctle1 zero | ctle1 pole | ctle1 boost at 8 GHz | ctle1 fit error | ctle2 zero | ctle2 pole | ctle2 boost at 8 GHz | ctle2 fit error |
|---|---|---|---|---|---|---|---|---|
| 0 | 10.44 GHz | 13.79 GHz | 0.76 dB | 0.02 dB | 4.93 GHz | 14.19 GHz | 4.30 dB | 0.02 dB |
| 1 | 1.20 GHz | 1.75 GHz | 3.28 dB | 0.16 dB | 4.72 GHz | 13.87 GHz | 4.52 dB | 0.01 dB |
| 2 | 1.19 GHz | 2.21 GHz | 5.10 dB | 0.14 dB | 4.51 GHz | 13.46 GHz | 4.75 dB | 0.01 dB |
| 3 | 0.85 GHz | 1.85 GHz | 6.50 dB | 0.19 dB | 4.33 GHz | 13.17 GHz | 4.95 dB | 0.01 dB |
| 4 | 1.18 GHz | 3.01 GHz | 7.49 dB | 0.13 dB | 4.14 GHz | 12.75 GHz | 5.18 dB | 0.02 dB |
| 5 | 0.86 GHz | 2.37 GHz | 8.43 dB | 0.24 dB | 3.99 GHz | 12.48 GHz | 5.37 dB | 0.01 dB |
| 6 | 0.77 GHz | 2.35 GHz | 9.24 dB | 0.21 dB | 3.84 GHz | 12.16 GHz | 5.57 dB | 0.01 dB |
| 7 | 0.62 GHz | 2.02 GHz | 9.92 dB | 0.26 dB | 3.71 GHz | 11.92 GHz | 5.74 dB | 0.01 dB |

ctle1 at code 0 has no bank, and its fitted pair is what is left of the parasitic emitter capacitance. Over the corners (same target, schematic):

| Corner | ctle1 zeros, codes 1 to 7 | ctle2 zeros, codes 0 to 7 | Largest fit error |
|---|---|---|---|
| tt | 0.622 to 1.195 GHz | 3.713 to 4.934 GHz | 0.26 dB |
| slow | 0.508 to 0.952 GHz | 3.107 to 4.176 GHz | 0.22 dB |
| fast | 0.764 to 1.482 GHz | 4.477 to 5.878 GHz | 0.25 dB |

Every zero is inside its window at the three corners, but ctle1 has little to spare: 1.6% at slow (code 7) and 1.2% at fast (code 1). The crossed cases have not been fitted, and a case with wcs passives at -40 C or bcs passives at 105 C can be expected to leave the window at one end. The fit error of ctle1 comes from the parasitic pair near 10 GHz, which one zero and two poles can't follow.

The old table (cells with a tail on each emitter, same fit) put ctle1's zeros at 0.36 to 1.43 GHz and ctle2's at 2.67 to 4.08 GHz at tt, and 0.30 to 1.73 GHz and 2.30 to 4.64 GHz over the corners.

## Signal level at the summer input

The summer compresses early: its output falls 10% under its linear extrapolation at 252 mV of differential input at tt, 282 mV at slow and 222 mV at fast (`make summer-range CORNER=...`, a DC sweep of `dfe_core`'s phase-0 summer about ctle2's output common mode). With the old CTLE1 the cascade's DC gain was -2.3 dB at every code, so a run of ones reached about 300 mV and the largest PRBS7 level 346 mV at the codes then chosen (5, 7), where the summer's output was 0.72 of linear at fast.

CTLE1's DC gain is now 4.2 dB lower, and the budget's code search only accepts pairs whose largest PRBS7 level at the summer input stays under the summer's 10% level. In the lane and model benches that level is measured at the bench's corner; `make budget` takes 221.9 mV, the fast corner's. `make frontend-levels` runs the CTLE table, the summer sweep and the budget at every corner and prints this table (model of the channel with the schematic CTLE and summer):

| Corner | CTLE codes | h0 | Largest PRBS7 level | Any-data bound | Summer 10% compression | Level over compression |
|---|---|---|---|---|---|---|
| tt | 2, 3 | 171.1 mV | 212.2 mV | 239.0 mV | 252.0 mV | 0.84 |
| slow | 2, 4 | 171.5 mV | 218.5 mV | 243.8 mV | 282.3 mV | 0.77 |
| fast | 2, 4 | 174.9 mV | 215.9 mV | 245.0 mV | 221.9 mV | 0.97 |

The largest level is the peak of the steady-state PRBS7 waveform over every 1 ps phase, and the any-data bound is the sum of the cursor magnitudes. The bound lies above the 10% level at fast, so a pattern with longer runs than PRBS7 (PRBS31 in mission) can reach about 11% compression there. At h0 itself the summer stays within 5% of linear at every corner.

## Input match

`bench/input.sp` drives a 100 ohm differential port at `vct` into `rx_input`, with ctle1 and ctle2 at full boost behind it, and prints the worst return loss from 100 MHz to 8 GHz. Run by hand with `python3 bench/kit.py bench/input.sp --corner CORNER --dir $PWD/build/frontend/input_CORNER` (or `make input-rl`):

| Corner | return_loss_db |
|---|---|
| tt | 12.96 |
| slow | 12.03 |
| fast | 13.87 |

The tt figure is from the cells with the mute steering (13.03 dB before it). The slow and fast figures are from the cells before it. With the single tails `make input-rl CORNER=tt` reads 13.22 dB.

The planted fault `tests/faults/input_pad_cap_tenfold.patch` enters the pad metal as 1 pF. `make input-fault` applies it to a copy in `build/frontend/fault/` and gives 1.89 dB at tt.

## Operating points

`make ctle-op` runs the operating point idle and with the transmitter held at +0.8 V open-circuit difference (a long run of ones at full swing), both CTLEs at code 7, ctle2 loaded by `dfe_core`, in mission and again with `mute` asserted. Mission results, schematic:

| Case | vcc | temp | HBT Vce, idle | HBT Vce, full input | tail nodes, idle | tail nodes, full input | vcc current |
|---|---|---|---|---|---|---|---|
| tt | 2.5 | 25 | 0.97 / 0.87 | 0.69 to 1.25 | 0.76 / 0.77 | 0.76 to 0.77 | 23.2 mA |
| slow | 2.375 | 105 | 0.90 / 0.82 | 0.61 to 1.19 | 0.66 / 0.64 | 0.64 to 0.66 | 22.6 mA |
| fast | 2.625 | -40 | 1.04 / 0.90 | 0.72 to 1.32 | 0.86 / 0.90 | 0.86 to 0.90 | 23.9 mA |
| slow, -40 C | 2.375 | -40 | 1.00 / 0.93 | 0.71 to 1.30 | 0.57 / 0.55 | 0.55 to 0.57 | 22.5 mA |
| fast, 105 C | 2.625 | 105 | 0.93 / 0.79 | 0.62 to 1.19 | 0.98 / 1.02 | 0.98 to 1.02 | 23.8 mA |

Idle figures are ctle1 / ctle2. The vcc current includes `dfe_core` (its summers and L1s), the centre-tap divider and the bench's bias references. In mission every CTLE HBT stays under 1.5 V Vce and above 0.6 V, and every tail node between 0.55 V and 1.02 V, inside both the 0.25 V minimum and the 1.2 V ceiling of the sg13_lv tails. The single tails sit at the common mode of their emitters, so a held input moves them by 2 mV at most, where the split tails swung between 0.41 and 1.14 V. The mute figures are in the Mute section. The deck raises Newton's iteration limit to 500, because under mute at 2.625 V and 105 C with full input the default 100 ended in a failed operating point.

The chain's headroom bench (`make headroom`, CTLEs at code 0, 31 ones at 700 mVppd into CTLE1, schematic) was rerun with the single tails. ctle1 holds the highest Vce at both 2.625 V points (1.291 V at -40 C, 1.173 V at 105 C), and the lv tails of both CTLEs stay between 0.63 and 0.84 V across their terminals. Every CTLE device is inside its limits at the five points. The 49 devices past a limit all belong to `dfe_core` (pending `l1_vbc` and `tap_headroom`), against 56 with the split tails.

## Mute

Under `mute` the summer inputs must carry no difference while the far end keeps transmitting, at the common mode they have in mission, so that offset calibration sees only the offsets. Each CTLE does this itself. A steering pair of npn13G2 (Nx=2) sits on the emitters beside the input pair, with its collectors on the same loads (the one on `ep` on `outn`, the one on `en` on `outp`). When `mute` is asserted, an inverter and two sg13_hv_pmos (16u in ctle1, 8u in ctle2) pull both steering bases to within 4 to 28 mV of vcc. The emitters then rise to about vcc - 0.85 V, above the highest input base, so the input pair is cut off and each tail flows through the steering device into its own load. ctle2's outputs sit at vcc less one tail current times the load, as in mission at balance.

ctle1's input bases reach 6/7 vcc plus 0.2 V at the top of a pad swing, so its steering bases must be at vcc. ctle2 follows a muted ctle1, so its inputs are quiet and sit 0.33 to 0.36 V under vcc (see the tail guards below).

### Tail guards

The emitters rise by 0.2 to 0.3 V under mute, and with steering alone the sg13_lv tail drains followed them to 1.19 V at fast and 1.30 V at 2.625 V and 105 C, over the 1.2 V ceiling of the tails. Mute is asserted for the whole offset calibration at every link-up, so this is a stress the part sees in use. Each CTLE therefore lowers its own tails under mute, in a way that suits its input (failure note "ctle1, ctle2: lv tail drains over 1.2 V under mute"):

| Block | Guard | Mission | Under mute |
|---|---|---|---|
| ctle1 | sg13_hv_nmos 6u switch from the tail node to vss, gate on `mute` | off, a few fF on a common-mode node | draws about 1.8 mA more through the degeneration halves and the 12 ohm, tail node 1.12 V at 2.625 V and 105 C |
| ctle2 | 20 ohm rppd between each steering emitter and its emitter node | carries no current | drops the emitters by 60 mV, tail node 1.14 V at 2.625 V and 105 C |

ctle1 can't lower its emitters, because its input pair is cut off by only about 0.16 V at the top of a pad swing. The extra current instead drops the tail node below the degeneration, and it also flows through the steering device and the load, so ctle1's outputs fall by 0.07 to 0.12 V. That only deepens the cut-off of ctle2's input pair, which is what pays for ctle2's emitter resistor. The 16u pull-ups in ctle1 make up for the higher steering Vbe at the larger current (8u left the bases 29 mV under vcc at slow). The switch has no resistor in series. With a tail on each emitter every device on a tail node moved the boost (an 800 ohm rppd ahead of an 8u switch by up to 0.1 dB at 8 GHz at tt), and the single tail node carries no difference.

In mission each steering base hangs on a rhigh divider from its own input base to its own emitter (228 kohm over 124 kohm). It holds the base 0.27 to 0.33 V above the emitter at every case of `make ctle-op`, and it follows the input, so the device carries no current worth counting and its Vbe stays far from the 1.6 V rating of the model card. A steering base held at the tail node (0.5 V reverse) was tried first. It works as a circuit, but with any HBT at zero or reverse Vbe in the deck, Newton no longer converges from the seed of `make ctle-ac` (doc/failures/ctle-mute-steering-off-level.md).

`make mute CORNER=...` runs the plain deck `bench/mute.sp` through `bench/kit.py`. PRBS7 (127 bits) from the bench transmitter at 800 mVppd goes through the channel into the pads, both CTLEs at codes 2 and 3 (the budget's tt pair before the steering devices, with more boost than its present 2, 0) with `mute` asserted, and `dfe_core` as the load with its own mute switch off, since that switch leaves with the lane's rewrite. The deck prints the largest difference at the summer input against its idle value (the transient's first point, with the transmitter idle), from the time the first bit reaches the front end to the end of the pattern. It raises an error if no data reaches the pads, or if the centre tap is more than 30 mV from 6/7 vcc, which is what a fall-back onto the transient operating point leaves with the channel's T lines. The residual must stay under the 0.8 mV trim step. Schematic:

| Corner | Pad swing, peak | Residual at the summer input | CPU |
|---|---|---|---|
| tt | 341.4 mV | 0.28 mV | 16.6 s |
| slow | 356.3 mV | 0.37 mV | 20.2 s |
| fast | 326.2 mV | 0.21 mV | 19.3 s |

The table is from the cells with the single tails. With a tail on each emitter and the guards it read 0.26, 0.35 and 0.19 mV, and without the guards 0.26, 0.31 and 0.21 mV. Before the steering pairs, with only the pmos across ctle2's outputs in `dfe_core`, the same measurement gave 175.1 mV at tt.

Under a held full-swing input (`make ctle-op`, the mute rows, input held at +0.8 V open-circuit) ctle1's output keeps 0.4 to 10.4 mV of difference, the most at slow, where its steering bases stand lowest against its input. ctle2 takes that down to 0.001 to 0.24 mV at the summer input, against 172 to 197 mV in mission with the same input, so a long run at full swing stays under the trim step too.

`make ctle-op` also gives the common mode at the summer input under mute against mission, both with the transmitter idle:

| Case | HBT Vce under mute | Tail nodes under mute | Steering base under vcc, ctle1 / ctle2 | ctle1 output common mode, mute / mission | Summer input common mode, mute less mission | Steering Vbe in mission | vct, mute / mission | vcc current under mute |
|---|---|---|---|---|---|---|---|---|
| tt | 0.58 to 0.73 | 0.88 to 0.89 | 0.006 / 0.012 V | 2.154 / 2.245 V | -3.9 mV | 0.30 V | 2.146 / 2.128 V | 25.2 mA |
| slow | 0.55 to 0.69 | 0.76 to 0.81 | 0.014 / 0.028 V | 2.038 / 2.104 V | -3.9 mV | 0.28 to 0.29 V | 2.041 / 2.005 V | 24.0 mA |
| fast | 0.60 to 0.76 | 0.96 to 1.03 | 0.004 / 0.007 V | 2.269 / 2.385 V | -4.1 mV | 0.32 V | 2.251 / 2.238 V | 26.6 mA |
| slow, -40 C | 0.63 to 0.78 | 0.67 to 0.68 | 0.006 / 0.011 V | 2.021 / 2.108 V | -6.3 mV | 0.32 to 0.33 V | 2.038 / 2.022 V | 24.2 mA |
| fast, 105 C | 0.52 to 0.66 | 1.12 to 1.14 | 0.008 / 0.014 V | 2.297 / 2.385 V | -2.1 mV | 0.27 to 0.28 V | 2.255 / 2.234 V | 25.9 mA |

Every tail node stays between 0.67 and 1.14 V under mute, inside the 0.25 to 1.2 V of the sg13_lv tails, and the idle mission rows of `make ctle-op` match those of the split tails within 10 mV. The summer input common mode drops by 2 to 6 mV under mute, less than the 3 to 9 mV before the guards, because ctle2's emitters now rise less. ctle1's extra tail current costs about 2 mA of vcc under mute. The steering HBTs run with their bases up to 0.25 V above their collectors in ctle2 and up to 0.35 V in ctle1, which costs nothing in a static state.

Three crossed cases were run through the same bench with the guards and the split tails, and have not been rerun with the single tails (`python3 bench/ctle_op.py --case CASE`): the tail nodes under mute reach 1.011 V with slow devices at 2.625 V and 105 C, 0.924 V with fast devices at 2.375 V and 105 C, and 0.850 V with fast devices and wcs passives at 25 C. The case with slow devices and bcs passives at 25 C finds no operating point, with or without the guards (pending `crossed_op_25c`).

## Not yet done

The CTLE table has no mismatch run, and the zeros have not been fitted at the crossed cases, where ctle1's may leave its window. The mute residual has no mismatch run either, so the offsets that calibration removes are not in it. The slow and fast return loss, the signal-level table and the crossed operating points have not been rerun with the single tails.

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
| degeneration | 2 x 180 ohm rppd | DC gain -5.6 dB, so a run of ones stays inside the summer's linear range |
| tails | 200 ohm rppd to 25 sg13_lv units each | hides the tail capacitance, tail node near 0.77 V |
| bank | bit k: 500/2^k ohm (switch included) with 152 x 2^k fF | same pole for every bit, code sets the shelf height |
| switches | sg13_hv_nmos 8u, 16u, 32u at l=0.45u | about 210, 105, 53 ohm at a 2.5 V gate |
| mute steering | npn13G2 Nx=2 on each emitter, bases from a 228 / 124 kohm rhigh divider or a 16u sg13_hv_pmos | see Mute |
| mute tail load | sg13_hv_nmos 3u at l=0.45u from each tail node to vss, gate on `mute` | about 1 mA more through the 200 ohm under mute, see Mute |

Each bank bit is split around its switch (rppd, cap_cmim, switch, cap_cmim, rppd), so that the switch sits at the differential null. Its channel is held at vss by two 20 kohm rhigh resistors, so it sees the full vcc gate drive.

At DC the gain is -5.6 dB at tt (-5.8 to -5.4 dB over the corners and codes, `make ctle-ac`). The degeneration was 2 x 100 ohm (-1.4 dB) until the summer's linear range was measured; see the section on the signal level below. With 0.9 V of I x R the pair is more linear than before, so the 1.3% compression at 700 mVppd measured with the old degeneration is an upper bound; the DC sweep has not been rerun.

## ctle2

| Item | Value | Reason |
|---|---|---|
| pair | npn13G2 Nx=4, 3 mA a side | 600 mVppd into the summer |
| loads | 83 ohm rppd | output common mode vcc - 0.25 V |
| degeneration | 2 x 75 ohm rppd | DC gain -0.9 dB, peaking ceiling about 4 |
| tails | 200 ohm rppd to 30 sg13_lv units each | as in ctle1 |
| fixed branch | 65 ohm with 123 fF | code-0 zero |
| bank | bit k: 320/2^k ohm (switch included), 25 x 2^k fF | every branch has an 8 ps time constant |
| switches | sg13_hv_nmos 16u, 32u, 64u at l=0.45u | |
| mute steering | as in ctle1, pull-ups 8u, with 20 ohm rppd in each steering emitter | see Mute |

Because every branch has the same time constant, the code moves the zero and leaves the pole. ctle2 has 10 fF of wire on each output, and every front-end bench loads it with `dfe_core` itself (both summers and its old mute switch, mute off, clock static, taps at zero).

## Measured response

`make ctle-ac CORNER=...` runs one ngspice deck over all 64 code pairs after a small operating-point deck that gives it its first guess (about 15 CPU s with the noise analysis at tt) and writes `build/frontend/ctle_ac_CORNER.npz` with `freq` (10 MHz to 100 GHz, 60 points a decade), `gain` (complex, [ctle1 code, ctle2 code, freq], differential output of ctle2 over the difference at ctle1's bases), `gain_ctle1` (ctle1's output over the same input), and `noise_freq` and `noise_density` (the differential noise density at the summer input for every pair, 10 MHz to 50 GHz). The drive comes through the real pads and termination from a 50 ohm a side source, and ctle2 drives `dfe_core`. Figures from the schematic (the noise column from `make ctle-ac` on this tree, recorded; the earlier table's noise figures were stale):

| Corner | DC gain of the cascade | Boost at 8 GHz, codes 0, 0 | Boost at 8 GHz, codes 7, 7 | Peak at codes 7, 7 | Bandwidth, 3 dB under the peak | Noise at the summer input |
|---|---|---|---|---|---|---|
| tt | -6.4 dB | 7.8 dB | 18.9 dB | 19.4 dB at 11.7 GHz | 26.2 to 43.1 GHz | 0.92 to 1.42 mV rms |
| slow | -6.6 dB | 7.9 dB | 17.6 dB | 17.7 dB at 9.3 GHz | 21.4 to 33.9 GHz | 0.96 to 1.38 mV rms |
| fast | -6.3 dB | 7.4 dB | 19.5 dB | 21.0 dB at 14.7 GHz | 32.3 to 55.6 GHz | 0.86 to 1.42 mV rms |

Every row is from the cells with the mute steering and the mute tail guards of the Mute section. The guards moved the boost at 8 GHz by +0.02 to +0.06 dB over all 64 pairs at tt (7.71 to 7.77 dB at codes 0, 0, 13.06 to 13.09 dB at 2, 3) and by +0.02 to +0.07 dB at slow and fast, the bandwidth by -0.1 to -0.3% at every corner (26.30 to 26.25 GHz at codes 7, 7 at tt), and the DC gain and noise by nothing visible (`make ctle-ac CORNER=...` before and after, schematic). Before the steering the bandwidth read 28.0 to 46.4 GHz at tt, 22.8 to 36.2 GHz at slow and 34.5 to 60.3 GHz at fast. At tt the steering devices moved the boost at 8 GHz by -0.09 to +0.03 dB over all 64 pairs (13.10 to 13.06 dB at the budget's codes 2, 3), the bandwidth down by 5.5 to 7.0% (28.0 to 26.3 GHz at the narrowest pair), the DC gain by 0.002 dB and the noise by -3 to -4%, as the narrower band integrates less of it. Most of the loss comes from the collector capacitance of the steering pair on the outputs (26.6 GHz without the dividers).

These small moves still change the budget's choice at tt. With the new table `make budget CORNER=tt` picks codes 2, 0 instead of 2, 3. The same four pairs meet every rule, but the ranking figure (the LMS eye less the noise) at 2, 3 fell from 0.861 to 0.829 of twice dLev (inner eye 308.0 to 301.2 mV), and 2, 0 now leads with 0.860. The mute tail guards moved it once more: on their tt table `make budget CORNER=tt` picks 2, 2 (h0 167.2 mV, inner eye 294.7 mV, residual 18.7% of h0) where the table before them gave 2, 0 (157.2 mV, 283.4 mV, 19.7%), again among the same four pairs that meet every rule. The signal-level table below is from the cells before the steering devices and has not been rerun.

The deck's cost is almost all operating points. Newton fails from zero on this circuit (the latches of `dfe_core`), and the AC and the noise run of every pair each solve their own point, so the deck used to spend 128 gmin or source stepping runs of about 0.5 s each. The bench now first solves the point at codes 0, 0 in a small deck of its own (`ctle_guess.sp`) and hands every node voltage of it to the 64-pair deck as a `.nodeset` (`nodeset.spice` in the run folder). From there Newton converges in a few iterations at every pair at tt and fast, and no stepping is left in the log. At slow it does not, and gmin stepping from the seed took five times as long as from zero (with the same results within 1e-9), so the bench first solves the seeded point once more at codes 0, 0 (`ctle_seed_check.sp`) and drops the seed when that log shows any stepping or the point fails. Since the mute steering the seeded point fails outright at slow, while stepping from zero converges, so slow runs unseeded (162 and 176 CPU s in two runs on a shared machine). The CPU below is that of the `ctle_ac` step of the model bench (`python3 bench/lane.py model --corner tt --dir DIR`, and the same at fast), before and after the change, from the schematic and recorded by hand. `python3 bench/ctle_ac.py --corner tt` took 14.8 s after it, and 15.9 s with the mute steering.

| Corner | CPU before | CPU after | Largest relative change of any gain or noise density in the npz file |
|---|---|---|---|
| tt | 92.7 s | 15.8 s | 1e-9 |
| fast | 133.5 s | 15.7 s | 2e-7 |

The bandwidth is measured from the peak, because a peaked stage never falls 3 dB under its DC gain near the band. A sweep that ends before the drop is an error, not an infinite bandwidth. Noise is integrated from 10 MHz to 40 GHz, for the budget and the model alike. The full 8 x 8 boost table is printed by the target.

The boost now runs from 7.4 to 19.5 dB at 8 GHz over the corners, so the 6 to 14 dB range of the plan is covered at the top but not at the bottom (codes 0, 0 give at least 7.4 dB). The channel never asks for less: the search picks 12.5 to 13.7 dB at every corner.

The zero and pole table of the earlier CTLE1 (code 1 at 1.9 GHz, outside the 0.5 to 1.5 GHz window) was not refitted after the degeneration change. The larger degeneration moves every CTLE1 bank zero down by the ratio of (180 + 500/2^k) to (100 + 500/2^k) ohm in the first-order formula, which brings code 1 towards the window, but no fit has confirmed it. ctle2 is unchanged.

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

The tt figure is from the cells with the mute steering (13.03 dB before it). The slow and fast figures are from the cells before it.

The planted fault `tests/faults/input_pad_cap_tenfold.patch` enters the pad metal as 1 pF. `make input-fault` applies it to a copy in `build/frontend/fault/` and gives 1.89 dB at tt.

## Operating points

`make ctle-op` runs the operating point idle and with the transmitter held at +0.8 V open-circuit difference (a long run of ones at full swing), both CTLEs at code 7, ctle2 loaded by `dfe_core`, in mission and again with `mute` asserted. Mission results, schematic:

| Case | vcc | temp | HBT Vce, idle | HBT Vce, full input | tail nodes, idle | tail nodes, full input | vcc current |
|---|---|---|---|---|---|---|---|
| tt | 2.5 | 25 | 0.97 / 0.87 | 0.68 to 1.26 | 0.76 / 0.77 | 0.60 to 0.93 | 23.2 mA |
| slow | 2.375 | 105 | 0.90 / 0.82 | 0.61 to 1.19 | 0.66 / 0.64 | 0.49 to 0.83 | 22.6 mA |
| fast | 2.625 | -40 | 1.04 / 0.90 | 0.72 to 1.32 | 0.87 / 0.91 | 0.70 to 1.03 | 24.0 mA |
| slow, -40 C | 2.375 | -40 | 1.00 / 0.93 | 0.70 to 1.30 | 0.57 / 0.54 | 0.41 to 0.74 | 22.4 mA |
| fast, 105 C | 2.625 | 105 | 0.93 / 0.79 | 0.62 to 1.19 | 0.98 / 1.02 | 0.82 to 1.14 | 23.8 mA |

Idle figures are ctle1 / ctle2. The vcc current includes `dfe_core` (its summers and L1s), the centre-tap divider and the bench's bias references. In mission every CTLE HBT stays under 1.5 V Vce and above 0.6 V, and every tail node between 0.41 V and 1.14 V, inside both the 0.25 V minimum and the 1.2 V ceiling of the sg13_lv tails. The mute figures are in the Mute section. The deck raises Newton's iteration limit to 500, because under mute at 2.625 V and 105 C with full input the default 100 ended in a failed operating point.

The chain's headroom bench (`bench/dfe/headroom.py`, CTLEs at code 0, 31 ones at 700 mVppd into CTLE1) was run with the new CTLE1 at its three crossed points. At the two -40 C points every worst figure belongs to the DFE core or the error latch. At 2.625 V and 105 C ctle1 holds the highest Vce (1.209 V), the largest sg13_lv voltage (1.077 V, a tail) and the lowest tail (0.768 V), all inside their limits (rerun with the mute steering, which is held off there). The one failure is the L1 tail in `dfe_core` at 2.375 V and -40 C (0.289 V against 0.3 V).

## Mute

Under `mute` the summer inputs must carry no difference while the far end keeps transmitting, at the common mode they have in mission, so that offset calibration sees only the offsets. Each CTLE does this itself. A steering pair of npn13G2 (Nx=2) sits on the emitters beside the input pair, with its collectors on the same loads (the one on `ep` on `outn`, the one on `en` on `outp`). When `mute` is asserted, an inverter and two sg13_hv_pmos (16u in ctle1, 8u in ctle2) pull both steering bases to within 4 to 28 mV of vcc. The emitters then rise to about vcc - 0.85 V, above the highest input base, so the input pair is cut off and each tail flows through the steering device into its own load. ctle2's outputs sit at vcc less one tail current times the load, as in mission at balance.

ctle1's input bases reach 6/7 vcc plus 0.2 V at the top of a pad swing, so its steering bases must be at vcc. ctle2 follows a muted ctle1, so its inputs are quiet and sit 0.33 to 0.36 V under vcc (see the tail guards below).

### Tail guards

The emitters rise by 0.2 to 0.3 V under mute, and with steering alone the sg13_lv tail drains followed them to 1.19 V at fast and 1.30 V at 2.625 V and 105 C, over the 1.2 V ceiling of the tails. Mute is asserted for the whole offset calibration at every link-up, so this is a stress the part sees in use. Each CTLE therefore lowers its own tails under mute, in a way that suits its input (failure note "ctle1, ctle2: lv tail drains over 1.2 V under mute"):

| Block | Guard | Mission | Under mute |
|---|---|---|---|
| ctle1 | sg13_hv_nmos 3u switch from each tail node to vss, gate on `mute` | off, a few fF on the tail node | draws about 0.9 mA more through the 200 ohm, tail node 1.12 V at 2.625 V and 105 C |
| ctle2 | 20 ohm rppd between each steering emitter and its emitter node | carries no current | drops the emitters by 60 mV, tail node 1.14 V at 2.625 V and 105 C |

ctle1 can't lower its emitters, because its input pair is cut off by only about 0.16 V at the top of a pad swing. The extra current instead drops the tail node below the 200 ohm, and it also flows through the steering device and the load, so ctle1's outputs fall by 0.07 to 0.12 V. That only deepens the cut-off of ctle2's input pair, which is what pays for ctle2's emitter resistor. The 16u pull-ups in ctle1 make up for the higher steering Vbe at the larger current (8u left the bases 29 mV under vcc at slow). The switch has no resistor in series, because every device on the tail node moves the boost. An 800 ohm rppd ahead of an 8u switch moved the boost at 8 GHz by up to 0.1 dB at tt, the resistor alone by 0.03 dB.

In mission each steering base hangs on a rhigh divider from its own input base to its own emitter (228 kohm over 124 kohm). It holds the base 0.27 to 0.33 V above the emitter at every case of `make ctle-op`, and it follows the input, so the device carries no current worth counting and its Vbe stays far from the 1.6 V rating of the model card. A steering base held at the tail node (0.5 V reverse) was tried first. It works as a circuit, but with any HBT at zero or reverse Vbe in the deck, Newton no longer converges from the seed of `make ctle-ac` (doc/failures/ctle-mute-steering-off-level.md).

`make mute CORNER=...` runs the plain deck `bench/mute.sp` through `bench/kit.py`. PRBS7 (127 bits) from the bench transmitter at 800 mVppd goes through the channel into the pads, both CTLEs at codes 2 and 3 (the budget's tt pair before the steering devices, with more boost than its present 2, 0) with `mute` asserted, and `dfe_core` as the load with its own mute switch off, since that switch leaves with the lane's rewrite. The deck prints the largest difference at the summer input against its idle value (the transient's first point, with the transmitter idle), from the time the first bit reaches the front end to the end of the pattern. It raises an error if no data reaches the pads, or if the centre tap is more than 30 mV from 6/7 vcc, which is what a fall-back onto the transient operating point leaves with the channel's T lines. The residual must stay under the 0.8 mV trim step. Schematic:

| Corner | Pad swing, peak | Residual at the summer input | CPU |
|---|---|---|---|
| tt | 341.4 mV | 0.26 mV | 18.9 s |
| slow | 356.3 mV | 0.35 mV | 23.3 s |
| fast | 326.2 mV | 0.19 mV | 26.3 s |

The table is from the cells with the tail guards. Without them the residual read 0.26, 0.31 and 0.21 mV. Before the steering pairs, with only the pmos across ctle2's outputs in `dfe_core`, the same measurement gave 175.1 mV at tt.

Under a held full-swing input (`make ctle-op`, the mute rows, input held at +0.8 V open-circuit) ctle1's output keeps 0.4 to 11.1 mV of difference, the most at slow, where its steering bases stand lowest against its input. ctle2 takes that down to 0.001 to 0.26 mV at the summer input, against 173 to 212 mV in mission with the same input, so a long run at full swing stays under the trim step too.

`make ctle-op` also gives the common mode at the summer input under mute against mission, both with the transmitter idle:

| Case | HBT Vce under mute | Tail nodes under mute | Steering base under vcc, ctle1 / ctle2 | ctle1 output common mode, mute / mission | Summer input common mode, mute less mission | Steering Vbe in mission | vct, mute / mission | vcc current under mute |
|---|---|---|---|---|---|---|---|---|
| tt | 0.57 to 0.72 | 0.88 to 0.89 | 0.006 / 0.012 V | 2.154 / 2.245 V | -3.9 mV | 0.30 to 0.31 V | 2.146 / 2.128 V | 25.2 mA |
| slow | 0.52 to 0.69 | 0.75 to 0.82 | 0.014 / 0.028 V | 2.038 / 2.104 V | -3.9 mV | 0.28 to 0.29 V | 2.041 / 2.005 V | 24.0 mA |
| fast | 0.60 to 0.76 | 0.96 to 1.03 | 0.004 / 0.007 V | 2.268 / 2.385 V | -3.8 mV | 0.32 V | 2.251 / 2.238 V | 26.7 mA |
| slow, -40 C | 0.62 to 0.78 | 0.67 to 0.68 | 0.006 / 0.011 V | 2.020 / 2.108 V | -6.3 mV | 0.32 to 0.33 V | 2.038 / 2.022 V | 24.2 mA |
| fast, 105 C | 0.52 to 0.66 | 1.12 to 1.14 | 0.008 / 0.014 V | 2.297 / 2.385 V | -2.1 mV | 0.27 to 0.28 V | 2.255 / 2.234 V | 25.9 mA |

Every tail node stays between 0.67 and 1.14 V under mute, inside the 0.25 to 1.2 V of the sg13_lv tails, and the mission rows of `make ctle-op` moved by no more than 1 mV with the guards. The summer input common mode drops by 2 to 6 mV under mute, less than the 3 to 9 mV before the guards, because ctle2's emitters now rise less. ctle1's extra tail current costs about 2 mA of vcc under mute. The steering HBTs run with their bases up to 0.25 V above their collectors in ctle2 and up to 0.35 V in ctle1, which costs nothing in a static state.

Three crossed cases were run through the same bench with the guards (`python3 bench/ctle_op.py --case CASE`): the tail nodes under mute reach 1.011 V with slow devices at 2.625 V and 105 C, 0.924 V with fast devices at 2.375 V and 105 C, and 0.850 V with fast devices and wcs passives at 25 C. The case with slow devices and bcs passives at 25 C finds no operating point, with or without the guards (pending `crossed_op_25c`).

## Not yet done

The CTLE table has no mismatch run. The zero and pole fit has not been repeated with the new CTLE1. The mute residual has no mismatch run either, so the offsets that calibration removes are not in it, and the slow and fast return loss and the signal-level table have not been rerun with the steering devices.

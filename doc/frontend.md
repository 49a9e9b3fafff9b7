# Front end and CTLE

The front end is three leaves: `rx_input` (pads, ESD, termination and centre tap), `ctle1` (a low-frequency shelf against the skin-effect tail) and `ctle2` (the high-frequency peaking stage). Both CTLEs are npn13G2 pairs with emitter degeneration and a 3-bit boost bank across the emitters. They couple collector to base: ctle1 drives ctle2's bases, and ctle2 drives the DFE summer's bases.

## Ports

| Block | Ports |
|---|---|
| `rx_input` | `inp inn vct vcc vss` |
| `ctle1`, `ctle2` | `inp inn outp outn sw0 sw1 sw2 vbn vbnh vcc vss` |

`sw0` to `sw2` are 2.5 V gates (0 or vcc) from the level shifters, `sw0` the LSB, and code 0 is the least boost. The tails take `vbn`; `vbnh` is kept as a port and is not used inside.

## rx_input

Each pad carries 100 fF of metal (a `cparasitic`, since the kit's bondpad model is empty) and one `diodevdd_2kv` and one `diodevss_2kv`. The diodes add about 48 fF at the pad common mode, so pad and ESD come to about 150 fF a side. The 50 ohm rppd halves (w=10u) meet at `vct`. A 6:1 rppd divider from vcc sets `vct` to 6/7 vcc (2.13 V at tt, vcc - 0.36 V) with 1.23 kohm source resistance, bypassed by a 2 pF cap_cmim. The transmitter in every bench is DC-coupled with its common mode at `vct`.

## ctle1

| Item | Value | Reason |
|---|---|---|
| pair | npn13G2 Nx=4, 2.5 mA a side | 7 ohm extrinsic emitter resistance |
| loads | 100 ohm rppd | output common mode vcc - 0.25 V |
| degeneration | 2 x 100 ohm rppd | 0.5 V of I x R, linear to 700 mVppd |
| tails | 200 ohm rppd to 25 sg13_lv units each | hides the tail capacitance, tail node near 0.77 V |
| bank | bit k: 500/2^k ohm (switch included) with 152 x 2^k fF | same pole for every bit, code sets the shelf height |
| switches | sg13_hv_nmos 8u, 16u, 32u at l=0.45u | about 210, 105, 53 ohm at a 2.5 V gate |

Each bank bit is split around its switch (rppd, cap_cmim, switch, cap_cmim, rppd), so that the switch sits at the differential null. Its channel is held at vss by two 20 kohm rhigh resistors, so it sees the full vcc gate drive.

At DC the gain is -1.4 dB. A DC sweep at tt shows 1.3% compression at 700 mVppd (350 mV peak), and the same at slow and fast.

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

The common time constant puts a pole near 20 GHz into the degeneration, so the peaking rolls off above the band instead of riding up to the output pole. The summer input is estimated as 40 fF a side in every bench, and ctle2 has 10 fF of wire on each output.

## Measured response

`make ctle-ac CORNER=...` runs one ngspice deck over all 64 code pairs (about 8 s) and writes `build/frontend/ctle_ac_CORNER.npz` with `freq` (217 points, 10 MHz to 40 GHz), `gain` (complex, [ctle1 code, ctle2 code, freq], differential output of ctle2 over the difference at ctle1's bases) and `gain_ctle1` (ctle1's output over the same input). The drive comes through the real pads and termination from a 50 ohm a side source. The boost at 8 GHz over DC, schematic, from `build/frontend/ctle_ac_CORNER/`:

| Corner | codes 0, 0 | codes 7, 7 | DC gain of the cascade |
|---|---|---|---|
| tt | 6.11 dB | 15.23 dB | -2.3 dB |
| slow | 6.16 dB | 14.12 dB | -2.4 dB |
| fast | 5.87 dB | 15.87 dB | -2.2 dB |

The cascade never falls 3 dB under its DC gain below 40 GHz at any code. At codes 0, 0 it peaks at 15.3 GHz (7.6 dB over DC) and at codes 7, 7 at 11.7 GHz (15.8 dB over DC), at tt. The full 8 x 8 table is printed by the target.

Zero and pole per code at tt, from a fit of one zero and one pole to each stage's magnitude between 100 MHz and 12 GHz (fit error under 0.2 dB):

| Code | ctle1 zero | ctle1 pole | ctle1 boost at 8 GHz | ctle2 zero | ctle2 pole | ctle2 boost at 8 GHz |
|---|---|---|---|---|---|---|
| 0 | 4.8 GHz | 6.4 GHz | 1.8 dB | 4.1 GHz | 8.6 GHz | 4.3 dB |
| 1 | 1.9 GHz | 2.9 GHz | 3.5 dB | 3.8 GHz | 8.6 GHz | 4.7 dB |
| 2 | 1.2 GHz | 2.1 GHz | 4.8 dB | 3.6 GHz | 8.6 GHz | 5.1 dB |
| 3 | 0.95 GHz | 1.9 GHz | 5.8 dB | 3.3 GHz | 8.1 GHz | 5.5 dB |
| 4 | 0.78 GHz | 1.6 GHz | 6.6 dB | 3.0 GHz | 7.6 GHz | 5.9 dB |
| 5 | 0.69 GHz | 1.6 GHz | 7.3 dB | 2.9 GHz | 7.4 GHz | 6.2 dB |
| 6 | 0.60 GHz | 1.5 GHz | 7.9 dB | 2.7 GHz | 7.2 GHz | 6.5 dB |
| 7 | 0.54 GHz | 1.4 GHz | 8.4 dB | 2.7 GHz | 7.6 GHz | 6.8 dB |

ctle1 at code 0 has no bank zero, and the fitted pair is its residual parasitic bump. Note that ctle1's code-1 zero (1.9 GHz) lies above the 0.5 to 1.5 GHz window and ctle2's zeros for codes 5 to 7 lie a little under 3 GHz. Moving them in costs maximum boost, and the slow corner reaches 14 dB only just. The lowest boost, 5.9 to 6.2 dB over the corners, sits at the bottom of the 6 to 14 dB range.

## Input match

`bench/input.sp` drives a 100 ohm differential port at `vct` into `rx_input`, with ctle1 and ctle2 at full boost behind it, and prints the worst return loss from 100 MHz to 8 GHz. Run by hand with `python3 bench/kit.py bench/input.sp --corner CORNER --dir $PWD/build/frontend/input_CORNER` (or `make input-rl`):

| Corner | return_loss_db |
|---|---|
| tt | 13.03 |
| slow | 12.03 |
| fast | 13.87 |

The planted fault `tests/faults/input_pad_cap_tenfold.patch` enters the pad metal as 1 pF. `make input-fault` applies it to a copy in `build/frontend/fault/` and gives 1.89 dB at tt.

## Operating points

`make ctle-op` runs the operating point idle and with the transmitter held at +0.8 V open-circuit difference (a long run of ones at full swing), both CTLEs at code 7. Results, schematic:

| Case | vcc | temp | HBT Vce, idle | HBT Vce, full input | tail nodes, idle | tail nodes, full input | vcc current |
|---|---|---|---|---|---|---|---|
| tt | 2.5 | 25 | 0.97 / 0.87 | 0.57 to 1.30 | 0.77 / 0.77 | 0.62 to 0.93 | 11.7 mA |
| slow | 2.375 | 105 | 0.90 / 0.82 | 0.52 to 1.23 | 0.66 / 0.64 | 0.52 to 0.82 | 11.3 mA |
| fast | 2.625 | -40 | 1.04 / 0.90 | 0.61 to 1.36 | 0.87 / 0.91 | 0.73 to 1.04 | 12.2 mA |
| slow, -40 C | 2.375 | -40 | 1.00 / 0.93 | 0.61 to 1.35 | 0.58 / 0.55 | 0.42 to 0.74 | 11.2 mA |
| fast, 105 C | 2.625 | 105 | 0.92 / 0.79 | 0.52 to 1.22 | 0.99 / 1.02 | 0.85 to 1.14 | 12.1 mA |

Idle figures are ctle1 / ctle2. The vcc current includes the centre-tap divider (0.25 mA) and the 0.2 mA of bench bias references. Every HBT stays under 1.5 V Vce and above 0.5 V, and every tail node stays between 0.42 V and 1.14 V, so the sg13_lv tails keep both their 0.25 V minimum and the 1.2 V ceiling.

## Not yet done

The CTLEs have been run with the 40 fF summer estimate only, not with `dfe_core`. No transient with a 31-ones pattern has been run; the DC case with the transmitter held at full difference stands in for it. The CTLE table has no mismatch run.

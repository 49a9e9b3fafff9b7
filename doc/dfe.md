# DFE core, latches and error latch

The DFE is a half-rate, direct-feedback design. Each phase has a summer and a
first latch L1 in `dfe_core`, and two retimers L2 and L3 (`cml_latch`) in the
lane top. The error latch (`err_latch`) reads the phase-0 summer output next to
L1 0. Everything is npn13G2 CML on vcc with sg13_lv tails from `vbn` below 1.2 V
and sg13_hv tails from `vbnh` where the tail node sits higher.

## Summer

Each summer is a main pair driven collector-to-base from CTLE2, with split
emitter degeneration (144 ohm) and one 1 mA sg13_hv tail per emitter. The rppd
loads are 170 ohm. That is low enough for the tap pairs to keep 0.36 V Vce at
2.375 V and -40 C (200 ohm left them at 0.29 V), and above the 150 ohm that the
trim range needs.
Three tap pairs (h1, h2, h3) and the trim DAC sink from the same
output nodes:

| Tap | Driven by | Straight pair on | Crossed pair on | Full scale |
|---|---|---|---|---|
| h1 of phase 0 | `d1` (L1 1) | `t1_0p` | `t1_0n` | 1.01 mA |
| h2 of phase 0 | `l2_0` (L2 0) | `t2_0p` | `t2_0n` | 504 uA |
| h3 of phase 0 | `l3_1` (L3 1) | `t3_0p` | `t3_0n` | 315 uA |
| h1 of phase 1 | `d0` (L1 0) | `t1_1p` | `t1_1n` | 1.01 mA |
| h2 of phase 1 | `l2_1` (L2 1) | `t2_1p` | `t2_1n` | 504 uA |
| h3 of phase 1 | `l3_0` (L3 0) | `t3_1p` | `t3_1n` | 315 uA |

The straight pair puts its current on the positive output when the previous bit
is a one. A positive code (DAC sinking from `t*_p`) therefore subtracts the tap's
share of d(k-i) and cancels a positive post-cursor. The trims are wired from
`tr0p`/`tr1p` to the positive outputs, so a positive trim code moves the summer
output negative. `mute_h` drives an sg13_hv inverter whose output gates one
sg13_hv_pmos (w=10u, ng=2) across `inp`/`inn`. A PMOS is used because an NMOS
gate at vcc would have only about 0.2 V of drive at the CTLE2 output common mode.

The L1 latches take 3 mA each with 100 ohm loads (300 mV a side). L1 0 is
transparent while `ck0n` is above `ck0p` and samples on the rising edge of ck0;
L1 1 uses the opposite clock. The core carries 15 fF of estimated wire on each
`d0`/`d1` line (the h1 wires between the phases), 12 fF on each input and 6 fF
on each summer output. The trim inputs reach the summer outputs through a 5 ohm
`Rparasitic` wire, because a subcircuit cannot short two ports otherwise.

In the benches `s0` is loaded by L1 0, the error latch and the core's own 6 fF
of wire. The eye measurement is taken as an ideal voltage probe with no load.

The core draws 10 mA of vcc of its own (two summers at 2 mA, two L1 at 3 mA),
plus the DAC currents that flow through the summer loads.

## Latches

`cml_latch` is a track pair over a clock pair, with a cross-coupled hold pair,
150 ohm loads and a 2 mA tail (20 units). The clock pair uses two-stripe devices.
Each output carries 12 fF of wire for the next latch, one tap pair and the
demultiplexer.

`err_latch` has a degenerated preamplifier (1.1 kohm between the emitters, two
0.7 mA sg13_hv tails, 200 ohm loads) ahead of the same latch as `cml_latch`.
The dLev DAC (`thp`/`thn`) and the error trim (`trp`/`trn`) sink from the
preamplifier outputs, `thp` on the positive one, so a positive code raises the
threshold and the latch decides the sign of (s0 - dLev). The degeneration sets
the threshold range, and it keeps the load on `s0` to one base per side behind
a large emitter resistance, lighter than the L1 0 track pair.

The DACs reach the preamplifier outputs through common-base npn13G2 devices,
whose bases sit 0.3 V below vcc (a 2.9 kohm rppd from vcc into one 100 uA
sg13_hv tail unit). The DAC output devices carry about 100 fF each, and on the
200 ohm outputs directly they delayed the preamplifier by 29 ps, so that the
error latch decided on the previous bit in a fifth of the lane's samples
(`doc/failures/err_latch-slow-preamplifier.md`). Behind the cascodes the
preamplifier output crosses zero 9.5 ps ahead of `s0` in a step test at tt.

Current of L2, L3 and the error latch: 4 x 2 mA + 1.4 mA + 0.1 mA + 2 mA =
11.5 mA.

## Gains for the lane

From `make dfe-gains` (DC sweeps of the core with the error latch, run folders
`build/dfe/gains_*`, schematic). Tap steps are at the summer output, trim and
dLev steps are referred to the summer input.

| Figure | tt (25 C, 2.5 V) | fast (-40 C, 2.625 V) | slow (105 C, 2.375 V) |
|---|---|---|---|
| Summer gain | 1.317 | 1.430 | 1.222 |
| h1 LSB at the summer output | 2.71 mV | 2.51 mV | 2.90 mV |
| h2 LSB at the summer output | 1.35 mV | 1.26 mV | 1.45 mV |
| h3 LSB at the summer output | 0.85 mV | 0.79 mV | 0.91 mV |
| L1 trim LSB at the summer input | 1.02 mV | 0.87 mV | 1.18 mV |
| dLev LSB at the summer input | 7.39 mV | 6.02 mV | 8.97 mV |
| Error trim LSB at the summer input | 3.68 mV | 3.00 mV | 4.47 mV |

The DAC currents in these runs are the 25 C values at every corner, so the PTAT
drift of the trims is not in the table. A tap step at the summer output is the
DAC step times the 170 ohm load, so the lane turns a budget tap fraction into a
code as code = fraction x main cursor at the summer output / tap LSB. The
highest gain found is 1.430 at the fast corner, where 63 codes of L1 trim cover
55 mV at the summer input (at least 50 mV is needed) and 63 codes of dLev cover
379 mV (at least 350 mV is needed). Crossed points (typical resistors at -40 C)
were not run, and the trim margin there is small.

## Measured figures

All at typical on schematic unless stated.

| Check | Result | Run folder |
|---|---|---|
| `cml_latch` clock-to-Q at 8 GHz, loaded with a latch, a tap pair and a demultiplexer latch | 7.45 ps (limit 15 ps), 300 mV a side | `build/dfe/latch_tt_25C` |
| Isolated pulse (R2), one on each phase | h1, h2 and h3 each subtract at exactly the bit 1, 2 and 3 UI later; windows below | `build/dfe/pulse_tt_25C` |
| Error decision against tap and dLev codes (R1) | table below | `build/dfe/errlevel_tt_25C` |
| h1 loop (R10), h1 at full code | L1 clock-to-Q 5.7 ps + summer settling to 95% 21.1 ps + aperture 8 ps + duty 1.3 ps (both from the budget) = 36.1 ps against 56.25 ps | `build/dfe/h1loop_tt_25C` |
| Headroom (R6) | L1 tails at 0.289 V at 2.375 V and -40 C (limit 0.3 V), every other figure met; see doc/headroom.md | `build/dfe/headroom_*` |

Isolated pulse, tap current windows in UI after the bit's sampling edge (taps
at 0.4, 0.2 and 0.12 mA, input 400 mVppd):

| Bit (phase) | Tap | On | Off | Subtracts at |
|---|---|---|---|---|
| 13 (0) | h1 | -0.48 | 1.18 | +1 |
| 13 (0) | h2 | 0.23 | 2.23 | +2 |
| 13 (0) | h3 | 1.24 | 3.24 | +3 |
| 30 (1) | h1 | -0.51 | 1.19 | +1 |
| 30 (1) | h2 | 0.22 | 2.22 | +2 |
| 30 (1) | h3 | 1.24 | 3.25 | +3 |

The h1 window opens before the bit's own edge because L1 is transparent in the
half cycle before it samples. The early part falls between the receiving
phase's sampling instants, so it does no harm.

Error decisions on a fixed 40-bit pattern with 400 mVppd at the summer input
(16 phase-0 decisions, 11 of them ones):

| h1 code | dLev code | Error ones | Ones after a one | Ones after a zero |
|---|---|---|---|---|
| 0 | 0 | 0.688 | 7/7 | 4/4 |
| 0 | 22 | 0.688 | 7/7 | 4/4 |
| 25 | 0 | 0.688 | 7/7 | 4/4 |
| 25 | 22 | 0.250 | 0/7 | 4/4 |

With dLev at 22 codes (about 162 mV at the summer input) and h1 at 25 codes,
a one after a one falls under the threshold and a one after a zero stays
above it. The error latch therefore sees the summer output after the taps.

## Open points

- The headroom bench fails at 2.375 V and -40 C on the L1 tails, which reach
  0.289 V at the clock crossings. The tail node follows the clock common mode,
  which the bench places one modelled Vbe below D as `clk_buffer` does. Four
  clock stripes instead of two did not raise it (0.279 V in that run, before the
  bench start-up was excluded) and cost 1 ps of clock-to-Q, so they were
  dropped. A clock common mode about 20 mV higher would clear it. At 2.625 V
  and 105 C a conducting h3 device still reaches 0.21 V Vce, which no limit
  covers but which costs speed at the hot corner.
- The mute switch resistance and the mute common mode were not simulated.
- The isolated-pulse and h1 runs were made before the error-latch degeneration
  went from 1.0 to 1.1 kohm. The error latch is only a load on `s0` there, so
  they were not repeated.
- The h1 loop was measured at typical only; the slow corner and the extracted
  core are still to do, as is a duty-cycle sweep of the clock.
- Aperture is taken from the budget (8 ps), not measured.
- In the h1 run the L1 0 output had already crossed during its transparent half,
  so the h1 share of s1 was inside its 5% band at the sampling edge. The loop
  figure above therefore adds the clock-to-Q and the summer settling as the
  budget does, rather than timing a marginal decision.

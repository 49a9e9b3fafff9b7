# Block interfaces

Every block of the data path is one leaf subcircuit in `circuits/NAME.sp`, built
from kit devices only, with its estimated wire loads (`cparasitic`) inside. The
lane top `circuits/rx_lane.sp` wires the leaves together. This page fixes the
ports, signal levels and bias contract that the leaves share, so that a block can
be redesigned without touching its neighbours.

## Supplies

| Net | Value | Devices |
|---|---|---|
| `vcc` | 2.5 V, 2.375 to 2.625 V | npn13G2 CML, sg13_hv switches and cascodes |
| `vdd` | 1.2 V, 1.14 to 1.26 V | sg13_lv logic, DAC cores, deserialiser |
| `vss` | 0 V | common ground and substrate |

Decks use `{vcc}` and `{vdd}`; no block holds a fixed supply value. Every sg13_lv
device must stay within 1.32 V between any two of its terminals at 2.625 V, and
every npn13G2 within 1.5 V Vce (its model card stops at 1.6 V).

## Signal levels

| Level | Where | Common mode | Swing |
|---|---|---|---|
| pad | `inp`, `inn` | termination centre tap `vct`, about vcc - 0.35 V | 800 mVppd at the transmitter, about 130 mVppd after the channel |
| linear | CTLE outputs, summer outputs | vcc - 0.15 to vcc - 0.3 V | up to 600 mVppd |
| data CML (D) | latch outputs, demux outputs | vcc - 0.15 V | 250 to 350 mV a side, high level at vcc |
| clock CML (K) | `clk_buffer` and `cml_div2` outputs, every latch clock input | one Vbe below D, about vcc - 1.05 V at 25 C | 250 to 350 mV a side |
| CMOS | `cml2cmos` outputs and everything after | rail to rail on vdd | |
| 2.5 V gate | `lvl_shift` outputs | rail to rail on vcc | |

Linear stages couple collector to base; there is no emitter follower between two
linear stages. Latch clock pairs sit under the data pairs, so every latch takes
its clock at level K, and blocks that make clocks (`clk_buffer`, `cml_div2`) shift
their outputs down to K themselves.

## Clock phases

The bench drives the half-rate I and Q clocks `ck0` and `ck90` at 8 GHz. Phase 0
samples on the rising edge of `ck0` (ck0p - ck0n going positive) and phase 1 on
its falling edge. A CML latch is transparent while `ckp` is above `ckn`.

| Latch | Phase 0 clock | Phase 1 clock | Holds during |
|---|---|---|---|
| L1 (in `dfe_core`) | `ck0n`/`ck0p` (transparent low) | `ck0p`/`ck0n` | its own half cycle after sampling |
| L2 (`cml_latch`) | `ck0p`/`ck0n` | `ck0n`/`ck0p` | the next half cycle |
| L3 (`cml_latch`) | `ck0n`/`ck0p` | `ck0p`/`ck0n` | the half cycle after that |
| error latch | as L1 of phase 0 | | |

With this wiring L1 of the other phase holds d(k-1), L2 of the own phase holds
d(k-2) and L3 of the other phase holds d(k-3) while phase 0 evaluates bit k.

## Bias

`bias` takes the bench's 100 uA `iref` and distributes two gate voltages and the
DAC reference currents.

| Net | Meaning |
|---|---|
| `vbn` | gate of sg13_lv_nmos tail sources; the unit device is w=4u l=1u and carries 100 uA at typical with at least 0.25 V across it, so m=N gives N x 100 uA |
| `vbnh` | gate of sg13_hv_nmos tail sources; the unit device is w=8u l=1u and carries 100 uA, for tail nodes above 1.2 V |
| `ir_*` | DAC reference currents, sourced from vcc into the `iref` pin of each `idac` |

Each `idac` has a 6-bit magnitude `b0`..`b5` and a sign `sgn` at CMOS levels,
and sinks its magnitude current from `outp` while `sgn` is low and from `outn`
while it is high. Its LSB is a quarter of the current fed into its `iref` pin.
The output nodes may sit anywhere from 1.2 V to vcc, so the outputs are sg13_hv cascodes.

| DAC | Codes | LSB | Full scale | Reference from `bias` |
|---|---|---|---|---|
| h1 (one a phase) | `tap1[6:0]` | 16 uA | 1.01 mA | 64 uA |
| h2 (one a phase) | `tap2[6:0]` | 8 uA | 504 uA | 32 uA |
| h3 (one a phase) | `tap3[6:0]` | 5 uA | 315 uA | 20 uA |
| error threshold | `dlev[6:0]` | 16 uA | 1.01 mA | 64 uA |
| trims of L1 0, L1 1, error latch | `trim0`, `trim1`, `trime` | 8 uA at 25 C, PTAT | 504 uA | 32 uA PTAT |

Code bit 6 is the sign (1 is negative) and bits 5 to 0 the magnitude. A positive
tap code cancels a positive post-cursor: it subtracts the tap's share of d(k-i)
from the summer output. A positive trim code moves the summer output negative
(it sinks from the positive side). A positive `dlev` raises the error latch's
threshold, so that the error latch decides the sign of (summer output - dLev).

## Ports

| Block | Ports |
|---|---|
| `rx_input` | `inp inn vct vcc vss` |
| `ctle1`, `ctle2` | `inp inn outp outn sw0 sw1 sw2 vbn vbnh mute vcc vss` |
| `dfe_core` | `inp inn mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n tr0p tr0n tr1p tr1n vbn vbnh vcc vss` |
| `cml_latch` | `dp dn ckp ckn qp qn vbn vcc vss` |
| `err_latch` | `inp inn ckp ckn qp qn thp thn trp trn vbn vbnh vcc vss` |
| `err_subsampler` | `ep en ck0p ck0n ck2p ck2n clk250 rx_err vbn vcc vdd vss` |
| `clk_buffer` | `inp inn outp outn vbn vcc vss` |
| `cml_div2` | `ckp ckn qp qn qdp qdn vbn vcc vss` |
| `cml_demux12` | `dp dn ckp ckn q0p q0n q1p q1n vbn vcc vss` |
| `cml2cmos` | `inp inn out vbn vcc vdd vss` |
| `cmos_deser18` | `din clk2g clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss` |
| `cmos_deser18_input` | `din clk2g vdd vss` |
| `cmos_clkdiv` | `clk2g clk250 clk125 vdd vss` |
| `idac` | `b0 b1 b2 b3 b4 b5 sgn outp outn iref vdd vcc vss` |
| `lvl_shift` | `in out outb vdd vcc vss` |
| `bias` | `iref vbn vbnh ir_t1_0 ir_t1_1 ir_t2_0 ir_t2_1 ir_t3_0 ir_t3_1 ir_dlev ir_tr0 ir_tr1 ir_tre vcc vdd vss` |

In `dfe_core`, `s0`/`s1` are the summer outputs of phase 0 and 1 (the error latch
and the eye measurement read `s0`), `d0`/`d1` the L1 outputs at level D, `l2_*`
and `l3_*` the retimer outputs fed back for h2 and h3, `t*_*` the tap DAC outputs
(tap, phase) and `tr0`/`tr1` the trim DAC outputs. `mute_h` is a 2.5 V gate level
that forces zero difference at the summer inputs.

`cml_div2` gives its divided clock twice: `qp`/`qn` at level K for latch clocks and
the next divider, and `qdp`/`qdn` at level D (its latch outputs, lightly loaded) for
the converter that makes the CMOS 2 GHz clock.

`cmos_deser18_input` is the input stage of the deserialiser alone. In the lane
simulation one stream of each phase has the whole deserialiser and the other six
streams drive this copy of its input stage, so that every converter sees its own
load.

# Clocks, dividers and demultiplexer

The bench delivers the half-rate clocks `ck0` (I) and `ck90` (Q) at 8 GHz through
50 ohm a side. Each goes through its own `clk_buffer`, which shifts it to clock
level K. The I clock drives the latches of the DFE. The Q clock drives one
free-running chain of two `cml_div2`, which makes the 4 GHz and 2 GHz clocks for
both phases. Each phase's L3 retimer output feeds a 1:4 demultiplexer built as a
tree of three `cml_demux12`: one first stage at 8 Gb/s in, clocked at 4 GHz, and
two second stages at 4 Gb/s in, clocked at 2 GHz. The divider's own latch output
at 2 GHz (`qdp`/`qdn`, level D) goes to the `cml2cmos` that makes `clk2g`.

```
ck0  -> clk_buffer -> k0 (8 GHz) -> L1, L2, L3 of both phases, error latch, subsampler
ck90 -> clk_buffer -> k90 -> cml_div2 -> k4 (4 GHz) -> cml_div2 -> k2 (2 GHz)
                                           |                        |-> qd -> cml2cmos -> clk2g
l3_0 -> demux12 (k4) -> a0 -> demux12 (k2) -> b0, b2
                     -> a1 -> demux12 (k2) -> b1, b3
l3_1 -> demux12 (k4) -> a4 -> demux12 (k2) -> b4, b6
                     -> a5 -> demux12 (k2) -> b5, b7
```

## Blocks

| Block | Ports | Circuit | vcc current, by design |
|---|---|---|---|
| `clk_buffer` | `inp inn outp outn vbn vcc vss` | npn13G2 pair (Nx=1, 2.4 mA, 125 ohm rppd loads), Nx=3 emitter followers at 2.6 mA each | 7.6 mA |
| `cml_div2` | `ckp ckn qp qn qdp qdn vbn vcc vss` | master and slave CML latches (0.8 mA, 375 ohm) in a loop with one inversion, Nx=1 followers at 1.2 mA each | 4.0 mA |
| `cml_demux12` | `dp dn ckp ckn q0p q0n q1p q1n vbn vcc vss` | five CML latches (0.5 mA, 600 ohm), all npn13G2 Nx=1 | 2.5 mA |

Every tail is a multiple of the w=4u l=1u sg13_lv unit on `vbn`. The emitters of
the buffer's input pair sit near vcc - 1.2 V and the follower outputs near
vcc - 1.05 V, which would put more than 1.32 V on an sg13_lv tail at 2.625 V.
Each of those current sources therefore has an rppd in series that drops 0.55 to
0.65 V. The clock spines are carried as cparasitic inside the blocks that drive
them: 30 fF a side on the buffer outputs and 25 fF a side on the divider
outputs. The Q buffer is the same circuit as the I buffer and carries the same
spine, although it drives only the first divider.

The demultiplexer has two latch chains. Latches a and b form a flip-flop on the
rising edge of `ckp - ckn`, which gives `q1`. Latch c samples on the falling edge
half a clock period earlier, and latches d and e hand that bit over on the next
rising edge, which gives `q0`. Both outputs therefore change together, shortly
after the rising edge, and `q0` carries the bit that arrived first.

## Clock polarity

One 4 GHz clock serves both phases because ck90 lags ck0 by 31.25 ps. The phase-1
retimer output moves just after each rising edge of k0 and the phase-0 output
just after each falling edge, so a clock edge 31.25 ps after a k0 edge lies
between the two. The 4 GHz edges come from the rising edges of k90 (both edges of
k4 come from alternate rising edges of k90), so they land between the data
transitions of both phases. The 2 GHz divider is clocked by the inverted 4 GHz
clock, so that its edges come half a 4 GHz period after the first-stage outputs
change, in the middle of their bits.

| Instance | Clock in (`ckp`, `ckn`) | Clock out | Samples on | Output changes after |
|---|---|---|---|---|
| I buffer | `ck0p`, `ck0n` | `k0p`, `k0n` | | |
| Q buffer | `ck90p`, `ck90n` | `k90p`, `k90n` | | |
| 4 GHz divider | `k90p`, `k90n` | `k4p`, `k4n` | | rising edge of k90 |
| 2 GHz divider | `k4n`, `k4p` | `k2p`, `k2n`, and `k2dp`, `k2dn` to `cml2cmos` | | falling edge of k4 |
| first stages, both phases | `k4p`, `k4n` | | both edges of k4 | rising edge of k4 |
| second stages, all four | `k2p`, `k2n` | | both edges of k2 | rising edge of k2 |

Both first stages must take k4 with the same polarity. With opposite polarities
their outputs would change half a 4 GHz period apart, and no 2 GHz edge could be
in the middle of both.

## Bit order

In one 2 GHz cycle the eight second-stage outputs carry eight consecutive bits
of the 16 Gb/s stream. With s(n) the bit stream and phase 0 taking the even
bits:

| Output | Bit | Output | Bit |
|---|---|---|---|
| `b0` | s(8i) | `b4` | s(8i+1) |
| `b1` | s(8i+2) | `b5` | s(8i+3) |
| `b2` | s(8i+4) | `b6` | s(8i+5) |
| `b3` | s(8i+6) | `b7` | s(8i+7) |

Where i starts is set by the state the dividers power up in, as the architecture
expects. The tree bench requires both phases to come out at the same offset, so a
slip of one phase against the other fails it.

## Start-up

The divider has no reset and is symmetric, so its operating point can be the
metastable state with `qdp = qdn`. That is where ngspice put both dividers in
most of our runs (the tree at all three corners, every sweep run, two of the
three headroom runs). An earlier tt run and the hot headroom run started from a
latched state instead. At the metastable point one of the two latches is holding, and
it regenerates from rounding noise: k4 and k2 reached full swing 90 to 280 ps
into every run, well before the first compared bit. A separate bench ramps vcc
from zero in 300 ps without an operating point (`uic`), with the clock starting
at 500 ps. Both dividers latch during the ramp and toggle from the first edges.
That bench holds `vbn` with a source, because 100 uA into the gates of all tail
units needs tens of nanoseconds to bring `vbn` up, and without tail current
nothing toggles.

The start therefore relies on ngspice's rounding to leave the metastable point.
A bench that needs a defined start, or that finds `qdp = qdn` after the first
nanosecond, must set an `.ic` on `qdp` of one divider as its random power-up
state.

## Tree testbench

`bench/clocks/clocktree.py` builds the deck, runs it and measures the waveforms with
`bench/clocks/clockmeasure.py`. The clocks are 600 mVppd at vcc - 0.3 V with
15 ps edges through 50 ohm. The data of each phase comes from a real `cml_latch`
clocked as L3 of that phase, whose input is a PRBS7 stream at level D through
50 ohm with 20 ps edges, so the retimer output moves about 7 ps after its clock
edge. Phase 0 carries the even bits of one PRBS7 stream at 16 Gb/s and phase 1
the odd bits.

The loads are as follows. The I buffer drives the two L3 latches, L2 of both
phases and the error latch as `cml_latch` instances (2 mA, Nx=2 clock pair), L1 of
both phases as Nx=2 clock pairs at 3 mA, and the subsampler's first latch as an
Nx=1 pair at 0.4 mA. The 4 GHz clock drives the 2 GHz divider and both first
stages. The 2 GHz clock drives four second stages and the subsampler flop (two
Nx=1 pairs). Each retimer output also carries an Nx=1 pair at 0.3 mA for its h3
tap, and every second-stage output and the 2 GHz divider's `qd` output drive a
real `cml2cmos`. The 4 GHz divider's `qd` output is left open, as in the lane.

The bench samples the eight outputs at each falling edge of k2, which is the
middle of their bits, reassembles each phase and requires an exact match with the
sent bits at one offset. Timing margins are taken from differential zero
crossings. Setup is the time from the last data crossing to the clock edge, and
hold is the time from the edge to the next data crossing, each the worst over the
run. The first 1.5 ns are left out of every figure.

## Results

All figures come from the schematic with estimated wire loads, from the tree
testbench at each corner (`build/clocks/tree-tt/`, `tree-slow/`, `tree-fast/`,
file `figures.txt`). Each run carries 88 bits a phase, of which 72 to 76 a phase
reach the second-stage outputs after the first 1.5 ns and are compared. Every
run demultiplexed every compared bit of both phases in order, at one common
offset. Edges are 20-80% of the differential clock, with the worse single-ended edge
of `outp` after it. Duty cycles are taken at the differential zero crossing.

| Figure | tt | slow | fast |
|---|---|---|---|
| I buffer (k0) duty cycle | 49.65% | 49.69% | 49.59% |
| I buffer edges, differential / single-ended | 9.9 / 10.5 ps | 12.3 / 13.0 ps | 7.8 / 8.5 ps |
| I buffer swing a side, high level | 318 mV, 1.636 V | 322 mV, 1.562 V | 309 mV, 1.717 V |
| Q buffer (k90) duty cycle, edges | 49.61%, 6.5 / 7.1 ps | 49.66%, 7.8 / 8.2 ps | 49.57%, 5.5 / 6.0 ps |
| 4 GHz divider output (k4) duty cycle, edges | 50.04%, 19.9 ps | 50.04%, 25.7 ps | 50.03%, 15.3 ps |
| 2 GHz divider output (k2) duty cycle, edges | 50.02%, 27.0 ps | 50.02%, 34.1 ps | 50.02%, 21.0 ps |
| 2 GHz latch output (k2d) duty cycle | 50.00% | 50.00% | 50.00% |
| First stage, phase 0: setup / hold | 101.8 / 22.6 ps | 103.7 / 20.6 ps | 100.2 / 24.2 ps |
| First stage, phase 1: setup / hold | 38.7 / 86.1 ps | 40.6 / 84.2 ps | 37.1 / 87.7 ps |
| Second stages, worst setup / hold | 128.5 / 120.9 ps | 128.9 / 119.9 ps | 127.6 / 122.0 ps |
| Second-stage outputs move after the k2 rising edge | 14.2 ps | 18.4 ps | 10.6 ps |
| Dividers at the operating point, k2d at full swing | metastable, 192 ps | metastable, 264 ps | metastable, 167 ps |
| Bits compared a phase, errors | 72, 0 | 76, 0 | 76, 0 |
| vcc current: both buffers | 15.8 mA | 15.2 mA | 16.4 mA |
| vcc current: both dividers | 8.3 mA | 8.1 mA | 8.6 mA |
| vcc current: all six demultiplexers | 15.4 mA | 15.0 mA | 15.8 mA |

The tight side of the first stage is the phase-0 hold, because the 4 GHz edge
comes 17 ps after the ck90 edge (9 ps in the slave latch, 8 ps in the follower
and its load), while the retimer output moves only 7 ps after its ck0 edge.
Crossing to crossing is not the whole story, though. A sweep at tt
with the L3 retimers replaced by sources through 50 ohm, moved in steps against
the clock (`make clocks-sweep`, `build/clocks/sweep-tt/`), shows what the
first-stage latch needs:

| Data moved | Phase 0 setup / hold | Phase 1 setup / hold | 28 bits a phase |
|---|---|---|---|
| -28 ps | 2.1 / 122.7 ps | 64.6 / 60.2 ps | no error |
| -22 ps | 121.1 / 3.7 ps | 58.6 / 66.1 ps | no error |
| -16 ps | 115.2 / 9.6 ps | 52.7 / 72.2 ps | no error |
| -10 ps | 109.2 / 15.6 ps | 46.7 / 78.2 ps | no error |
| +24 ps | 75.2 / 49.6 ps | 12.7 / 112.1 ps | no error |
| +30 ps | 69.1 / 55.7 ps | 6.6 / 118.2 ps | errors |
| +36 ps | 63.0 / 61.7 ps | 0.6 / 124.2 ps | phase 1 one bit late |
| +42 ps | 57.1 / 67.6 ps | 119.7 / 5.2 ps | phase 1 one bit late |

The latch needs between 6.6 and 12.7 ps of setup, measured crossing to
crossing, and needs no hold time. At -28 ps the phase-0 data moves 2.1 ps before
the edge and the latch still takes the earlier bit, as that setup figure says it
should. Against the tree's own figures at tt, this leaves 26 to 32 ps on the
phase-1 setup side and at least 24 ps on the phase-0 hold side, where the sweep
did not reach the limit. The sweep was run at tt only.

The 2 GHz edges sit in the middle of the 4 Gb/s bits, with about 120 ps on each
side. The second-stage outputs change 11 to 18 ps after the rising edge of k2 at
the second stages. In this testbench, where `cml2cmos` drives only its own wire,
the converted `clk2g` rises 227 ps (tt), 258 ps (slow) and 209 ps (fast) after
that edge, with a duty cycle of 49.6%, 57.8% and 43.3%. Those two figures belong
to `cml2cmos` and its load, and the lane's own `clk2g` load will move them.

### Device voltages

`bench/clocks/clockheadroom.py` runs the tree for 1.5 ns with every node saved and
reads every npn13G2 and sg13_lv device of the three blocks from 0.7 ns on. Vce
minimum counts only while the device conducts (its Vbe within 0.1 V of its own
peak). The minimums are a rule at 2.375 V and are printed elsewhere.

| Condition | Vce max | Vce min, conducting | sg13_lv max between terminals | Tail Vds min |
|---|---|---|---|---|
| fast, 2.625 V, -40 C (`headroom-fast`) | 1.257 V | 0.453 V | 1.155 V | 0.682 V |
| slow, 2.375 V, -40 C (`headroom-cold-2v375`) | 1.304 V | 0.445 V | 0.801 V | 0.360 V |
| fast, 2.625 V, 105 C (`headroom-hot-2v625`) | 1.136 V | 0.287 V | 1.274 V | 0.921 V |

Every HBT stays under 1.5 V and every sg13_lv device under 1.32 V. The lowest
Vce is in a demultiplexer latch hot at 2.625 V, where the 300 mV swing against a
Vbe near 0.6 V leaves the conducting hold pair at 0.29 V.

### Currents

The three blocks take 39.5 mA of vcc at tt. The first budget gave them 39 mA
(clock buffers 14, dividers 5, demultiplexers 20), and the shares are now set as
follows, from the tree testbench at tt.

| Block | First share | Share | Measured at tt (slow, fast) |
|---|---|---|---|
| both clock buffers | 14 mA | 16 mA | 15.8 mA (15.2, 16.4) |
| both dividers | 5 mA | 8.5 mA | 8.3 mA (8.1, 8.6) |
| six demultiplexers | 20 mA | 15.5 mA | 15.4 mA (15.0, 15.8) |
| together | 39 mA | 40 mA | 39.5 mA |

The buffers need the extra current because the I buffer's three-stripe followers
at 2.6 mA are what keep its single-ended edges under 15 ps at slow (13.0 ps now,
16 ps with the first buffer's two-stripe followers at 2.5 mA). The Q buffer is the same
cell, because the lane has one `clk_buffer` for both clocks, so it pays the same
current although it drives only the first divider. The dividers need theirs
because the follower delay sets where the 4 GHz edge sits between the two
phases' transitions. With 0.6 mA latches and 0.8 mA followers the phase-0 hold
side fell to 16 ps at slow, against 21 to 24 ps now. The demultiplexers give
back 4.5 mA, at 0.5 mA a latch.

The clock blocks thus take 1 mA more than the first budget, which raises the
vcc allocation from 94 to 95 mA. With vdd at 12 mA that is 252 mW, or 15.7 pJ a
bit at 16 Gb/s, still under the specification's 20 pJ. The lane measures
13.8 pJ at tt on both supplies (vcc 82.0 mA, vdd 13.2 mA, `make lane-bench
CORNER=tt`, schematic).

## Make targets

| Target | Run folder | What it does |
|---|---|---|
| `make clocks-tree CORNER=tt` | `build/clocks/tree-tt/` | tree transient, 88 bits a phase, figures in `figures.txt` |
| `make clocks-tree-corners` | `build/clocks/tree-{tt,slow,fast}/` | the same at the three corners |
| `make clocks-headroom` | `build/clocks/headroom-*/` | Vce, sg13_lv terminal voltages and tail Vds over a 1.5 ns tree run at the supply and temperature ends |
| `make clocks-powerup` | `build/clocks/powerup-tt/` | divider chain from a supply ramp |
| `make clocks-sweep` | `build/clocks/sweep-tt/` | first-stage timing window, eight runs of 40 bits a phase |

A tree run takes 6 to 10 CPU minutes. `clocktree.py --analyse-only` measures an
existing run again without simulating. The measurement code is tested in
`tests/test_clocks.py`.

# Bias, DACs and level shifter

All figures on this page are from the schematic (kit devices with estimated wire
loads), made by `make dac` (or `make dac-bias dac-idac dac-lvl_shift CORNER=...`)
through `bench/dac/run.py`. Results land in `build/dac/BENCH_CORNER.json` and the
decks and logs in the run folders named below.

## bias

The bench's 100 uA enters `iref` through a stack of two diodes: an sg13_hv_nmos
(w=10u l=0.5u ng=2) on top of the sg13_lv_nmos tail unit (w=4u l=1u). The lower
diode is `vbn` by construction. The pin sits one hv Vgs higher, at 1.66 V at tt
(1.50 V fast, 1.83 V slow), and that voltage is the gate of every nmos cascode in
the cell, so the mirror legs run at the reference's own Vds. One 100 uA leg feeds
a 25-unit sg13_hv_pmos diode (units w=2u l=2u at 4 uA). From it, 25 units feed the
hv tail unit (w=8u l=1u) as a diode, which is `vbnh`, and 16, 8 and 5 units give
the 64, 32 and 20 uA DAC references.

`vbn` and `vbnh` each leave through a 20 kohm rhigh into a 3.75 pF cap_cmim
(50u x 50u). With 200 lv unit gates on `vbn` and 100 hv unit gates on `vbnh`
(about 6 pF and 5 pF) the filter corner is under 1 MHz, which keeps tail kickback
off the reference diode.

The trim references come from a PTAT core. A 1x npn13G2 diode and eight unit
npn13G2 with a common base run at equal currents set by an sg13_hv_pmos mirror
(4 units at 8 uA), so VT ln 8 (56 mV with base current and Early effect) sits on
a 1.7 kohm rppd (w=1u l=6.5u). Mirror errors enter only through the log of the
current ratio. The 8x collector sits at 1.37 V at the fast corner, so Vce stays
at 1.33 V. A start-up pmos pushes current into the 1x diode while the core is off
and is turned off by an 8 uA copy of the core current. Start-up was checked with
both supplies ramped from zero in 200 ns: `ir_t1_0` and `ir_tr0` are within 1% of
their final values by 205 ns at every corner.

### Operating point (run folders `build/dac/bias/CORNER`)

| Output | Nominal | tt | slow | fast |
|---|---|---|---|---|
| `ir_t1_0`, `ir_t1_1`, `ir_dlev` (uA) | 64 | 63.83 | 63.52 | 64.03 |
| `ir_t2_0`, `ir_t2_1` (uA) | 32 | 31.95 | 31.85 | 32.04 |
| `ir_t3_0`, `ir_t3_1` (uA) | 20 | 19.98 | 19.93 | 20.03 |
| `ir_tr0`, `ir_tr1`, `ir_tre` (uA), PTAT | 32 at 25 C | 31.82 | 36.55 (105 C) | 27.45 (-40 C) |
| `vbn` (V) | | 0.626 | 0.713 | 0.556 |
| `vbnh` (V) | | 1.107 | 1.175 | 1.043 |
| `iref` pin (V) | | 1.656 | 1.831 | 1.502 |
| vcc current (uA) | under 3000 | 655 | 677 | 635 |
| vdd current | under 2 mA | 0 | 0 | 0 |

The vcc current includes the ten DAC references (392 uA at tt) and excludes the
bench's own 100 uA. The trim currents at slow and fast differ from the tt-only
PTAT line because the rppd corner moves R by several percent.

A unit tail device on `vbn` or `vbnh` carries the following currents (uA) against
its drain voltage:

| Device | Vds | tt | slow | fast |
|---|---|---|---|---|
| lv unit w=4u l=1u | 0.25 V | 86.6 | 78.6 | 90.6 |
| | 0.5 V | 97.5 | 96.3 | 98.7 |
| | 1.0 V | 105.4 | 103.5 | 107.6 |
| hv unit w=8u l=1u | 0.5 V | 94.8 | 93.0 | 95.9 |
| | 1.0 V | 99.4 | 98.9 | 100.0 |
| | 1.5 V | 101.7 | 101.0 | 102.5 |

Note that at 0.25 V the lv unit is near the edge of saturation and gives 87 uA,
not 100 uA. Tails that must hold 100 uA within a few percent want 0.4 V or more.

### Temperature at tt (run folder `build/dac/bias/tt_temp`, -40 to 105 C in 5 K steps)

| Output | -40 C | 105 C |
|---|---|---|
| `ir_t1_0` (uA) | 63.84 | 63.82 |
| `ir_tr0` (uA) | 24.83 | 40.29 |
| `vbn` (V) | 0.602 | 0.663 |
| `vbnh` (V) | 1.101 | 1.118 |

The trim references have a slope of 106.7 nA/K (3357 ppm/K at 25 C) and their
straight line reaches zero at 0.2 K, so they are PTAT within the fit. The largest
departure from the line is 48 nA. The other references move by under 0.3% over
the range.

## idac

The DAC is a binary array of sg13_lv_nmos unit sources (w=1u l=1u) on a common
gate. The reference at `iref` is four units in parallel, so one unit carries a
quarter of the reference current (the LSB), and bit k has 2^k units. Every bit
has its own lv switch (1u of width per unit, gate straight from the 1.2 V code)
into a summing node. When a bit is off its path is open, so the cell draws no
current from vdd or vcc for unused bits. Two wide lv switches (96u) steer the sum
to the `outp` or `outn` side, and an sg13_hv_nmos cascode (16 x 10u, l=0.5u) on
each side takes the output voltage. A keep-alive sink of about LSB / 8 (w=1u l=8u on
the common gate) on each cascode source keeps the off cascode conducting, so that
its source cannot float up towards the gate. The two sinks are equal and cancel at
the differential pair that the DAC feeds. The `iref` pin is lifted by an hv diode
(w=8u l=0.5u, two fingers) to about 1.7 V, and that voltage is the cascode gate. The cell's
`vcc` pin is not used.

Benches load the outputs with a 1.5 V source for the DC figures. The step bench
uses 1.5 V behind 100 ohm with 100 fF as an estimate of the summer node, and
drives the code bits from 50 ohm with 15 ps edges. Settling is to within 0.5 LSB
of the final current.

### Transfer (run folders `build/dac/idac/CORNER/h1`, `h2`, `h3`)

| Reference | Figure | tt | slow | fast |
|---|---|---|---|---|
| 64 uA (h1, dLev) | full scale (uA) | 982.3 | 957.4 | 993.8 |
| | LSB / iref | 0.244 | 0.238 | 0.247 |
| | worst DNL (LSB) | 0.016 | 0.013 | 0.032 |
| | worst INL (LSB) | 0.25 | 0.20 | 0.40 |
| 32 uA (h2, trims at 25 C) | full scale (uA) | 498.9 | 493.4 | 500.6 |
| | worst DNL / INL (LSB) | 0.033 / 0.39 | 0.017 / 0.26 | 0.045 / 0.44 |
| 20 uA (h3) | full scale (uA) | 313.5 | 312.0 | 313.8 |
| | worst DNL / INL (LSB) | 0.046 / 0.44 | 0.029 / 0.38 | 0.050 / 0.46 |

Both signs give the same figures to the digits shown. The off output carries the
keep-alive current and nothing else: 2.85 uA at tt, 2.75 uA at slow and 2.95 uA at
fast with the h1 reference (0.18 to 0.19 LSB), the same on both sides at every
code. DNL and INL use the end-point line. These are
schematic figures without mismatch. Full scale at h1 is 2.5% under the ideal
63 x 16 uA at tt, mostly because the unit drains sit at a lower Vds than the
reference diode.

### Output compliance and settling (run folder `build/dac/idac/CORNER`, h1 reference)

The highest lv switch node is the highest voltage that the summing node or either
cascode source reaches in the code sweep and in the compliance sweeps, with one
output swept from 1.2 V to vcc. The sign switch that is off has its gate at 0 V and
its drain on that node, so the node must stay under the 1.32 V lv rating.

| Figure | tt | slow | fast |
|---|---|---|---|
| full-scale current, 1.2 V to vcc, spread | 0.20% | 0.05% | 0.52% |
| code 1 current, 1.2 V to vcc, spread | 0.04% | 0.03% | 0.17% |
| settling, code 0 to 63 (ns) | 3.26 | 3.11 | 3.23 |
| settling, code 63 to 0 (ns) | 1.53 | 1.59 | 1.54 |
| highest lv switch node (V) | 0.86 | 0.99 | 0.75 |

The rising step overshoots by about 15% because the off sources' drains sit at
0 V and kick the common gate when they all switch on together. The 2.4 pF
cap_cmim on that gate limits the kick. The highest node is the off side's
cascode source at code 0, 0.99 V at the slow corner with an h1 reference, which
leaves 0.33 V to the lv rating. Without the keep-alive it crept up to 1.31 V there.
Both are described in doc/failures.

## lvl_shift

An lv inverter pair on vdd gives `in` and its complement to two sg13_hv_nmos
pull-downs (w=6u l=0.45u, two fingers). These fight a cross-coupled sg13_hv_pmos pair
(w=1u l=0.45u), and hv inverters on vcc (2u/1u) buffer both latch nodes to `out`
and `outb`. The bench drives `in` through 50 ohm with 15 ps edges and loads each
output with six sg13_hv_nmos gates of w=4u l=0.45u (CTLE bank switches and the
summer mute switch).

| Case (run folder `build/dac/lvl_shift/CASE`) | in rise to out rise (ps) | in fall to out fall (ps) | in rise to outb fall (ps) | in fall to outb rise (ps) |
|---|---|---|---|---|
| tt | 636 | 812 | 827 | 621 |
| slow | 958 | 1221 | 1234 | 942 |
| fast | 444 | 562 | 587 | 421 |
| slow process and temperature, 1.14 V in, 2.625 V out | 953 | 1181 | 1190 | 942 |
| fast process and temperature, 1.14 V in, 2.625 V out | 496 | 615 | 638 | 475 |
| slow process and temperature, 1.26 V in, 2.375 V out | 835 | 1092 | 1114 | 811 |
| fast process and temperature, 1.26 V in, 2.375 V out | 467 | 595 | 622 | 442 |

In every case both outputs reach within 5% of each rail. The static current is
leakage only, at most 66 nA from vcc (slow) and under 1 nA from vdd.

## Supply currents

| Block | vcc | vdd |
|---|---|---|
| `bias` | 655 uA at tt, including the ten DAC references | 0 |
| `idac` (each) | 0, its reference comes from `bias` | under 1 nA static |
| `lvl_shift` (each) | leakage, under 0.1 uA | leakage, under 1 nA |

The DAC output currents themselves flow from the summer loads and are not
counted here.

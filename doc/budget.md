# Channel, bench transmitter and link budget

The receiver is judged on our own model of a copper link, 2 m of 100 ohm twinax with
package and board traces at both ends. This page describes that channel model, the bench
transmitter that drives it, and the budget script that turns the two into pulse
responses, cursors and the equaliser codes that the lane starts from. Every figure here
comes from the model of the channel, not from a measured cable, and no compliance with a
standard is claimed.

## Channel model

`channel/make_channel.py` writes `channel/channel.sp`, a subcircuit
`channel ip in op on ref` where `ref` is the return. Both files are committed, and a test
fails if the netlist differs from what the generator writes. A balanced differential
drive needs no coupling between the sides, so each side is the odd-mode line alone,
50 ohm to `ref`.

Each side is a 12-section RLGC ladder followed by a lossless `T` line (rel=10). The ladder
keeps only 48 ps of the line's delay and all of its loss. The T line carries the other
9.752 ns. A ladder with so little inductance would stop looking like 50 ohm as soon as its
series loss became comparable with its reactance, so we give every series arm a dual in
the shunt arm. The series arm holds the DC resistance, the small inductance and six
parallel R-L sections with corners from 50 MHz to 51 GHz, a factor 4 apart. The shunt arm
holds the small capacitance and, for each R-L section, a series R-C section with
R = Z0^2 N / R_i and C = L_i / (N Z0^2). With series and shunt in that ratio the ladder is
a distortionless line, 50 ohm at every frequency, and its loss exponent is simply the
series loss over Z0. The R-L sections are fitted by non-negative least squares to the
sum of the skin loss (rising as the square root of frequency) and the dielectric loss
(rising linearly), so the shunt R-C sections make G rise with frequency. The fit is within
0.2 dB from 50 MHz to 30 GHz. The DC resistance stays in the series arm only, because a
DC path to `ref` would pull current from the receiver's centre tap.

The line is built from this segment table, and the skin and dielectric columns are then
scaled by one factor (1.0565) so that the link with its pads has exactly 16.0 dB of loss at
8 GHz.

| Segment | Length | Delay | DC resistance a side | Skin loss at 8 GHz | Dielectric loss at 8 GHz |
|---|---|---|---|---|---|
| package traces, 2 x 15 mm | 30 mm | 6.5 ns/m | 30 ohm/m | 25 dB/m | 20 dB/m |
| board traces, 2 x 75 mm | 150 mm | 6.7 ns/m | 12 ohm/m | 13 dB/m | 17 dB/m |
| twinax, 26 AWG | 2 m | 4.3 ns/m | 0.14 ohm/m | 3.9 dB/m | 0.35 dB/m |

That gives 9.80 ns of delay and 2.98 ohm a side at DC. Insertion loss is the differential
S21 between 100 ohm ports, with the transmitter's 200 fF and the receiver's 150 fF pads
(ideal capacitors a side) counted as part of the channel.

| Frequency | With pads | Line alone |
|---|---|---|
| 1 GHz | 4.74 dB | 4.73 dB |
| 4 GHz | 10.30 dB | 10.17 dB |
| 8 GHz | 16.00 dB | 15.55 dB |
| 16 GHz | 27.22 dB | 25.45 dB |

![channel loss](plots/channel_loss.png)

*Insertion loss of the model of the channel, with and without the pads, from
`make budget CORNER=tt` (build/budget/channel_loss.png, copied by `make budget-plot`).
The dot marks the 16 dB target at 8 GHz.*

The generator also writes channels beside the specification's for benches run by hand,
`python3 channel/make_channel.py --variant NAME --output FILE`. `loss_20db` scales the skin
and dielectric loss to 20.0 dB at 8 GHz with the pads (scale 1.3269). `package_step`
splits the receive end's T line into two sections, the last 100 ps at 42.5 ohm, and is
scaled to 16.0 dB like the specification's. Their netlists say in their first line that
they are not the specification's channel, and they are not committed. On `loss_20db` at
tt, with the transistor CTLE of the model bench's own run (`build/model_tt_loss20`), no
pair keeps the residual within 20% of h0, and the best score goes to CTLE 3 and 6 with a
residual of 24.4%, h0 of 159.2 mV and a largest PRBS7 level of 214.8 mV. Sign-off and the
lane bench use only `channel/channel.sp`.

The `delay` parameter of the subcircuit holds the T line's share. A lane bench may set it
shorter, for example `xch ... channel delay=0.5n`, because a pure delay changes nothing
but the latency, and every nanosecond saved is 16 UI less to simulate.

### Pulse check

`make channel_check` (also run by the tests) drives one 62.5 ps bit from the bench
transmitter through the channel into 150 fF and 50 ohm a side, once as an ngspice
transient at 1 ps steps and once as an AC run of the same netlist from 30.5 MHz to
150 GHz. The inverse FFT of the AC transfer, times the spectrum of the transmitter's EMF
pulse, is compared with the transient. On build/budget/channel_check the pulse peaks at
136.9 mV (9.984 ns after launch) in the transient and at 135.9 mV at the same time in the
FFT, and the worst difference over the whole record is 0.76% of the peak against a 2%
tolerance. Both ngspice runs together take about 6 CPU seconds.

## Bench transmitter

`bench/transmitter.py` gives the PRBS generators and writes the transmitter's ngspice
lines.

| Item | Value |
|---|---|
| PRBS7 | x^7 + x^6 + 1, bit(n) = bit(n-7) XOR bit(n-6), seed all ones, first bits 0000001000001100 (both pinned by a test) |
| PRBS31 | x^31 + x^28 + 1, bit(n) = bit(n-31) XOR bit(n-28), seed all ones, first 28 bits zero then 111 |
| Swing | each side's EMF +-400 mV about `vct`, 800 mVppd into a matched 100 ohm load |
| Source | 50 ohm a side (ideal resistor), 200 fF pad a side to `ref` |
| Edges | linear ramps of 15 ps from 0 to 100% (12 ps from 10 to 90%), centred on the bit boundary |
| Idle | zero difference from time zero to the start time, so the operating point sees no data |

The EMF sources are referenced to the receiver's centre tap `vct`, so the transmitter is
DC-coupled at the receiver's own common mode and draws no common-mode current. Bit k
crosses 50% exactly at start + k x 62.5 ps.

## Budget

`make budget CORNER=c` runs `budget/budget.py` and writes `build/budget/codes_c.json`,
`residual_c.csv`, `pulses_c.npz` and `channel_loss.png`. The channel's S21 comes from the
same element values as channel.sp, turned into an S-matrix by scikit-rf. The CTLE is the
transistor AC response `build/frontend/ctle_ac_c.npz` from the bases of CTLE1 to the
summer input when that file is there. Without it the script uses a stand-in with one zero
at 0.8 GHz and one at 3 GHz (boost 0 to 6 dB and 0 to 9 dB over the codes, poles at 18 and
25 GHz) and says so in its output and in the JSON. A file that is there but garbled stops
the script.

The pulse is the response to one bit of the bench transmitter (EMF difference 800 mV for
one UI), taken by inverse FFT at 1 ps over a 32.8 ns window. For each code pair the
sampling instant is chosen within 16 ps of the pulse peak as the instant that leaves the
widest eye behind an ideal three-tap DFE, h0 less the residual. The residual is the sum of
the magnitudes of h-3 to h-1 and h4 to h96. The skin-effect tail is long, and about two
thirds of the residual lies beyond h10.

### Adaptation

The taps and dLev come from a data-filtered sign-sign LMS run on a PRBS7 stream (seed all
ones) through the pulse, with the summer feeding back its own decisions. A UI takes part
only when its decision has the threshold's sign. It then gives sign(e) x d(k-i) for each
tap and sign(e) for dLev, where e = summer output - dLev. After 16 such UIs each code
moves one LSB towards the majority of its 16 products, and stays on a tie. Codes are the
mean over the last quarter of the run, rounded.

The CTLE pair is chosen by a background search. All 64 pairs adapt from zero for 24000
UI and are scored. The score is the inner eye less the noise at 1e-12 (2 x 7.03 sigma, sigma
from the transistor CTLE's noise at the summer input integrated from 10 MHz to 40 GHz), as
a fraction of twice the adapted dLev. Using the fraction stops CTLE gain alone from winning,
and the noise term makes boost that only adds noise lose. The model's `noise_v` is the same
figure at the chosen pair. A pair competes only if it meets four rules: it makes no errors,
its dLev is below full scale, its residual is at most 20% of h0, and its largest PRBS7 level
at the summer input stays under the summer's 10% compression level. The best score among
them wins. The largest level is the peak of the steady-state PRBS7 waveform at the summer
input over every 1 ps phase. The trims are zero because the budget's lane has no mismatch.

Where no pair meets every rule, the best score is still taken, but the budget says so. The
codes file then holds `rules_met` false and the rules that the chosen pair breaks
(`rules_broken`), and the output prints a line starting with RULES NOT MET. Chosen codes
that still make errors after the restart below break a rule of their own, "error-free
after the restart". The lane bench stops with an error on a broken rule, because it has
no codes to start from. The model bench trains on, with the best pair's sampling instant,
and reports its margins; on the specification's channel it then fails with the same error
(Model parameters page, "The model bench").

The noise and the compression level come from the run that calls the budget:

| Caller | Noise | Summer 10% compression level |
|---|---|---|
| lane and model benches (sign-off) | the noise analysis in the bench's own CTLE AC run | the bench's own summer staircase (+-300 mV in 5 mV steps) at its corner, `block_summer_compression_mv` |
| `make budget` | `noise_density` in `build/frontend/ctle_ac_CORNER.npz` when it is there, none otherwise | 221.9 mV, the smallest of the three corners (fast, `make summer-range`) |

The benches run the summer staircases before the budget for this reason. A bench whose CTLE
file holds no noise, or whose staircase does not reach 10% compression, stops, and so does
a garbled figure.

Without the linear range and noise terms the search chose codes 5 and 7 at typical, where
h0 was 312 mV, the PRBS7 level 346 mV and the summer's output 0.72 of linear at fast, and
the pulse was over-equalised (h1 to h3 of -14.9, -27.2 and -11.3 mV).

The chosen pair is then adapted for 40000 UI twice, once from taps and dLev at zero and
once from every code at +63. From +63 the loop locks on wrong decisions (see
doc/failures/budget-sslms-false-lock.md). The PRBS7 check on the decisions shows it, so
training zeroes the taps, keeps dLev and adapts again, and both starts then end within
2 LSB of each other.

We don't have the DFE core's measured gain yet, so the LSBs at the summer input are derived
from the dLev range (350 mV in 63 steps of 16 uA, 0.347 mV per uA). That gives 5.56 mV for
h1 and dLev, 2.78 mV for h2 and 1.74 mV for h3.

The three tables that follow (Codes at typical, Other corners, In the benches) are
from the CTLE cells with a tail on each emitter and have not been rerun on the present
single-tail cells; the present picks are in Front end and CTLE (section Measured response)
and in the README's budget row.

### Codes at typical

From `make budget CORNER=tt` (build/budget/codes_tt.json), on the model of the channel
with the transistor CTLE's AC response and noise from build/frontend/ctle_ac_tt.npz as it
stood at the run.

| Figure | Value |
|---|---|
| Pulse at the receiver pads, peak and h0 | 136.9 mV, 135.0 mV |
| CTLE1, CTLE2 codes | 2, 3 |
| h0 at the summer input | 171.1 mV |
| Sampling instant | 3 ps before the pulse peak |
| Pulse cursors h-1, h1, h2, h3 | 2.9, -4.8, -9.4, -3.8 mV |
| Tap codes h1, h2, h3 | -1, -3, -1 |
| dLev | code 31, 49% of full scale |
| Residual beyond h3 plus pre-cursor | 18.2% of h0 (limit 20%) |
| Largest PRBS7 level at the summer input | 212.2 mV (any data 239.0 mV), against 221.9 mV |
| Noise at the summer input, to 40 GHz | 1.13 mV rms |
| Eye about the slicer threshold after adaptation | 308 mV |
| From full scale | locks falsely first, then within 1 LSB of the start from zero after the restart |

The pulse is now slightly over-equalised only at h2. 20 of the 64 pairs keep the summer
input inside its linear range, and 4 meet every rule.

### Other corners

The same run at the other corners, with the front end's AC files for those corners. 5 of
the 64 pairs meet every rule at slow and 2 at fast.

| Corner | Codes | h0 | Taps | dLev | Residual | Largest level | From full scale |
|---|---|---|---|---|---|---|---|
| slow | 2, 4 | 171.5 mV | 0, -4, -2 | 30 (48%) | 17.7% | 218.5 mV | false lock, then within 1 LSB after the restart |
| fast | 2, 4 | 174.9 mV | -2, -2, -1 | 32 (51%) | 19.1% | 215.9 mV | false lock, then within 1 LSB after the restart |

`make frontend-levels` compares these levels with each corner's own summer range (the
table is in the front-end document). dLev now sits near half of its range at every corner.
The tap LSBs are still derived from the dLev range rather than from the DFE core's measured
gain.

### In the benches

The lane and model benches give the budget their own noise and compression level. The
figures below are from the lane bench's first steps at each corner (the CTLE AC run, the
summer staircases and the budget, schematic).

| Corner | Compression level | Noise at the pair | Codes | Taps, dLev | Residual | Largest level | Share of the level | Pairs meeting every rule |
|---|---|---|---|---|---|---|---|---|
| tt | 248.5 mV | 1.16 mV | 2, 4 | -1, -4, -2, 32 | 17.5% | 222.0 mV | 0.89 | 10 |
| slow | 278.2 mV | 1.18 mV | 2, 4 | 0, -4, -2, 30 | 17.7% | 218.5 mV | 0.79 | 10 |
| fast | 218.3 mV | 1.13 mV | 2, 4 | -2, -2, -1, 32 | 19.1% | 215.9 mV | 0.99 | 2 |

At tt the benches pick 2 and 4, where `make budget` with its default level picks 2 and 3.
At fast the chosen pair comes within 2.4 mV of the compression level and 0.9 points of
the residual limit.

### Not covered

The jitter and offset budget is not in the script yet. The noise term covers the
front end's noise at the summer input only, not the summer's and latch's own.

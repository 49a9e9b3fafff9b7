# Offset bench

The offset bench measures what is left of each slicer's offset after the trim
search, and how far each trim can move its slicer, both referred to the summer
input. It serves the specification's rows `offset_residual` (at most 8 mV) and
`offset_trim_range` (at least 30 mV), each with 30 fixed-seed mismatch samples at
tt, slow and fast. Every figure here is from the schematic.

## What the deck holds

`bench/offset.sp` is a plain deck, written by `bench/offset_deck.py` (`make
offset-deck`). `signoff sim` runs it once for every sample and corner, and
`bench/offset_measure.py` reads its waveforms afterwards and prints the figures. The
bench is not in `signoff/lane.toml` yet: a run takes 109 to 195 CPU seconds, which
90 runs in CI cannot afford, and its rows are not met. `make offset` adds it to a copy
of the configuration in `build/offset/offset.toml` for runs by hand.

| Part | In the deck |
|---|---|
| bench transmitter | pad EMF through 50 ohm a side, DC-coupled at the centre tap `vct` |
| `rx_input`, `ctle1`, `ctle2` | as in the lane, CTLE codes at 0 (the boost banks are capacitive, so the code moves no DC level) |
| `dfe_core` | both summers and both L1, h2 and h3 tap inputs held at a static one (vcc and vcc - 0.3 V) |
| `err_latch` | on `s0`, as in the lane |
| `clk_buffer` | I clock from a bench source (vcc - 0.3 V +-0.15 V through 50 ohm) |
| `lvl_shift` | drives `mute_h` from the bench's `mute` |
| `bias`, three `idac` | trims of L1 0, L1 1 and the error latch, each with its own code |

The tap and dLev DACs are left out. At code zero their only current is the
keep-alive sink of about an eighth of an LSB (2 uA for h1 and dLev), equal on the
two sides, so a mismatch of a few percent between the two moves the summer output
by well under 0.1 mV. Without them the tap pairs and the threshold cascodes carry
no current. The L2 and L3 retimers and the error subsampler are left out too, and
the L1 and error latch outputs carry only their own wire.

## Sequence

The supplies and `iref` ramp from zero in 20 ns under `uic`, because Newton from
zero fails on these circuits (see the lane's operating-point note). After 3 us,
when `vbn` has settled through its filter, the bench clock starts with a period of
2 ns, and one trim code lasts one period. L1 1 tracks while ck0 is high and
decides on its falling edge, while L1 0 and the error latch track while ck0 is low
and decide on the next rising edge. Each latch then holds its decision for half a
period, where the bench reads it.

1. Under mute, all three slicers sit at code 0 for 4 periods and then walk up one
   code a period to +63. They return to 0, sit there for 4 periods and walk down
   to -63.
2. Mute is released, and the clock is held high (L1 1 tracking) and then low (L1 0
   and the error latch tracking). In each pass the pad EMF steps through three
   windows of 2 ns levels: the centre window at code 0 (-96 to +96 mV at the summer
   input in 12 mV steps), and the range windows at L1 code +-63 and error code +-12
   (-20 to 180 mV in 20 mV steps, mirrored for the negative codes).

The pad EMF for a summer input level uses 4.08 V/V, the tt figure on nominal
devices. It only places the windows, because every level is read back at the
summer input itself.

## Figures

| Figure | Meaning |
|---|---|
| `code_l1_0`, `code_l1_1`, `code_error` | final code of the trim search |
| `residual_SLICER_mv` | trip point at the final code less the summer input with the pads at zero, mission mode |
| `residual_mv` | the largest magnitude of the three (row `offset_residual`) |
| `untrimmed_SLICER_mv` | trip point at code 0, mission mode, against the same zero |
| `range_up_SLICER_mv`, `range_down_SLICER_mv` | trip point at the full code less that at code 0 (error latch: at code 12; see the open points) |
| `trim_range_mv` | the least of the six (row `offset_trim_range`) |
| `summer_zero_mv` | summer input difference with the pads at zero, mission mode (the CTLE offset) |
| `track_gain_SLICER` | track output per volt at the summer input near the centre trip |
| `step_SLICER_mv` | trim step at the summer input, from the range windows |
| `cal_fail_SLICER` | 1 where the search saturated |
| `cpu_seconds` | ngspice analysis time of the run |

A trip point is where a slicer's output in track mode crosses zero, interpolated
between the two window levels around the one crossing. The step at the summer
input is the difference of the two range trips over twice the code. The residual
at the final code starts where the walks' track outputs under mute cross zero
(there the trip equals the muted summer input), found from a straight line through
the track outputs under 100 mV, and adds the steps from that code to the final one:

    residual = muted summer input + (final code - zero code) x step - summer zero

A missing crossing, a second crossing, a held output under 100 mV, a decision at
code 0 that differs between the walks where the walk down is the search's path, or
waveforms that stop early raise an error, so the run gives no figures.

## How the walk equals the logic's search

The search of `rx_offset_cal` starts at code 0 under mute, takes the majority of
32 decisions at each code, moves up after a majority of ones and down after a
majority of zeros, and stops at the first step whose majority differs from the
one before, keeping that later code. Transient noise is absent in ngspice, so the
32 decisions at one code are all equal and one held decision stands for their
majority. The walk in the direction of the decision at code 0 visits the same
codes in the same order as the search, from the same start, and `search()` in
`bench/offset_measure.py` applies the stopping rule to its decisions. The other
walk is not used. Because the walk starts from a dwell at code 0, each latch has
made the same decision for many periods before the first step, as it has under
mute before the search starts.

This matters, because the latches' own heating moves their decisions. The hold
pair device that carries a held state dissipates about 2.7 mW while it holds (3 mA
at about 0.9 V in L1), and the kit's npn13G2 (Nx=1) has about 11 kK/W with a
thermal time constant near 5 ns. A run of equal decisions therefore keeps that
device about 15 K warmer than its partner, a Vbe shift of some 25 mV in favour of
the same decision. On nominal devices at tt (an earlier version of this deck with
walks of 24 codes) the held decision changed only when the track output had passed
zero by 18 to 21 mV (L1) and 14 mV (the error latch as drawn before its trim
divider), which is 5 to 7 mV and about 12 mV at the summer input. With mismatch the hold pair adds its own offset: in tt
sample 1 L1 0 changed to zeros at code 12 while its track output was still +21 mV.
With data, both devices of the pair warm alike, so in mission the trip sits near
the track crossing, and the residual carries the difference.

The walk steps every 2 ns, faster than the logic's steps, but the decisions
before the step that changes are all equal in both, so the heating at that step is
the same. The walks cover the whole code range, so a search that saturates is
seen as the logic sees it, and its residual is the offset left at the end code
(for the error latch, whose range windows stop at code 12, such a run gives no
figures).

## What the residual leaves out

The mission trip point is read in track mode. It holds every offset of the CTLE,
summer and track pair, and the trim, but not the hold pair's own offset, which a
decision with balanced heating would add. The kit's 10% sigma of emitter area gives
that pair about 3.6 mV of sigma at the latch output, about 1 mV at the summer input
through the track gain of 3 to 4, but sample 1 above shows a larger shift, which
this bench does not separate from the heating.

## Results

Schematic, `signoff sim build/offset/offset.toml offset --corner CORNER --samples N -j 1`
(`make offset CORNER=... OFFSET_SAMPLES=N`), with sample k at seed k as in `signoff
run`. These are the runs that were made: samples 1 to 4 at tt and 1 to 3 at fast and slow. Residuals and trips are
signed, referred to the summer input, and the error latch columns are wrong for the
reason given under the open points.

| Corner, sample | Final code L1 0 / L1 1 / error | Residual (mV) | Untrimmed trip (mV) | Summer zero (mV) | `residual_mv` | `trim_range_mv` | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt 1 | 12 / 11 / -4 | -7.2 / 2.9 / -44.0 | -14.3 / -5.3 / -3.2 | 8.3 | 44.0 | 56.8 | 155.8 |
| tt 2 | 21 / 11 / 8 | -0.7 / 1.4 / 10.4 | -18.4 / -6.6 / -12.4 | 8.5 | 10.4 | 61.0 | 152.2 |
| tt 3 | -24 / 16 / -21 | -12.2 / 6.1 / -2.3 | 21.4 / -8.2 / 52.5 | -0.9 | 12.2 | 65.5 | 139.1 |
| tt 4 | 30 / 8 / 13 | 6.3 / 2.5 / 6.9 | -21.5 / -3.8 / -21.0 | 11.4 | 6.9 | 62.3 | 153.4 |
| fast 1 | 15 / 12 / 3 | -3.6 / 2.3 / -2.5 | -9.0 / -3.0 / -1.3 | 6.5 | 3.6 | 39.6 | 195.2 |
| fast 2 | 21 / 10 / 8 | -0.6 / 0.8 / 9.0 | -11.4 / -2.7 / -6.5 | 6.2 | 9.0 | 43.2 | 166.8 |
| fast 3 | -23 / 15 / -22 | -7.7 / 3.9 / -7.3 | 19.2 / -4.2 / 40.6 | -0.8 | 7.7 | 46.5 | 183.7 |
| slow 1 | 10 / 11 / -5 | -10.8 / 4.9 / -59.3 | -19.7 / -7.2 / -4.0 | 10.3 | 59.3 | 76.5 | 131.9 |
| slow 2 | 20 / 11 / 8 | -1.7 / 1.4 / 15.1 | -25.5 / -10.6 / -17.9 | 10.9 | 15.1 | 81.4 | 153.2 |
| slow 3 | -25 / 16 / -21 | -18.6 / 7.8 / -3.1 | 23.9 / -12.4 / 67.6 | -1.0 | 18.6 | 87.4 | 109.4 |

On L1 alone the worst residual is 12.2 mV at tt, 7.7 mV at fast and 18.6 mV at
slow, so `offset_residual` is not met even without the error latch. The least
range is 56.8 mV at tt, 39.6 mV at fast and 76.5 mV at slow, over the 30 mV of
`offset_trim_range` in every run made. A run takes 109 to 195 CPU s.

## Review R8 and R12

R12 asks for the trim range at the summer input at the highest summer gain of any
corner, the fast corner (1.43 in the DFE document's gains), against the plan's
+-50 mV in 0.8 mV steps. In the three fast runs above the L1 step from the range
windows is 0.77 to 0.95 mV, near the plan, but the range read upward is 39.6 to
51.0 mV, mostly under the plan's 50 mV and over the row's 30 mV. Read downward it
is 57.8 to 68.8 mV; the difference is the window error described under the open
points. The error latch's
own range is not measured (see the same section).

R8 asks for the residual at 105 C with the codes found at -40 C. `make offset-r8
OFFSET_SAMPLES=N` runs the deck at tt process and supplies at -40 C, passes the
final codes to a second run of the same sample at 105 C (the deck parameters
`hold_l1_0`, `hold_l1_1` and `hold_error` set the centre window's codes), and
prints the hot trip point at the held codes against the hot summer zero.

One sample was run (sample 1 of `--samples 2`, tt process and supplies; the
target's runner stopped on signoff's failing exit after the cold run, so the hot
run was made by hand with the same `signoff sim` command and the codes below, and
the runner now ignores that exit):

| Slicer | Code at -40 C | Residual at -40 C (mV) | Trip less zero at 105 C, code held (mV) |
|---|---|---|---|
| L1 0 | 16 | -5.3 | 2.9 |
| L1 1 | 14 | 2.9 | 11.6 |
| error latch | 3 | -5.4 | 21.4 |

The L1 trips move by 8 to 9 mV from -40 to 105 C with the codes held, so R8 is not
met on this sample either. The error latch row carries the fault described under
the open points. The hot figure is the centre window's trip, the cold one the walk
residual, so the two are measured in slightly different ways.

## Open points

- The row `offset_residual` is not met in the runs above. The search stops where
  the held decision changes, and the latches' heating moves that point by several
  trim steps. Two remedies are open, neither applied here: a search that
  approaches the trip from both sides and keeps the middle of the two stopping
  codes, which cancels a symmetric hysteresis at the cost of a second search, and
  hold pairs with more emitter stripes (the kit's thermal resistance falls roughly
  as Nx^-0.9), which shrinks it.
- The error latch's figures are not the logic's. L1 0's trim moves `s0`, which
  the error latch reads, and this deck moves L1 0's code with the error latch's
  (in the walks, and at +-63 against +-12 in the range windows). The error latch
  therefore sees L1 0's step of about 1 mV a code on top of its own, which is also
  about 1 mV a code: in tt sample 1 its track output moves about 3 mV a code in
  the walks (about 2 mV at the summer input) and its range window at code 12
  reads 71 mV, close to 63 + 12 steps of 1 mV. The logic runs the three searches
  together, L1 0 a step every 9 word clocks and the error latch every 24, so L1 0
  reaches its own final code early and then holds it. A faithful error latch figure
  needs L1 0 held at its final code through the error latch's walk, which one
  transient without a controller cannot know in advance. Until then the error latch
  residual and range printed here are wrong, and the error residual decides
  `residual_mv` in six of the ten runs above.
- The windows step their levels upward, except the negative range window, which
  steps downward, most likely with the track pairs' heating lagging each level.
  The two range
  directions therefore differ by more than the DAC explains (fast sample 1: 39.6
  mV up and 57.8 mV down on L1 0, against a step of 0.77 mV from both), and the
  centre trip moves with the step size (tt sample 1: -17.1 mV with 8 mV steps in an
  earlier version, -14.3 mV with 12 mV steps). The range and untrimmed figures
  carry errors of several millivolts until the windows are swept both ways.
- The first code after a sign change (0 to -1 and back) has not settled within its
  2 ns, so a decision there may differ from the logic's, whose steps are longer.
- The same sample run twice, with decks that differed only in their breakpoints,
  ended up to 2 codes apart on L1 (tt sample 1: 10 and 12 on L1 0), so a run's
  final codes carry that much numerical uncertainty.
- Mute leaves most of the CTLE offset at the summer input (6.7 of 8.1 mV in tt
  sample 1 of the 24-code deck), not under 20% as the mute switch's comment in
  `dfe_core` says. The trims then cancel what mute leaves.
- A run takes 109 to 195 CPU s, against the 10 s of the CI budget, so 90 runs
  take about 4 CPU hours. The walks cost most of it (about 1 s a code, the clock
  edges being slow to integrate).
- The full 30 samples at each corner were not run.

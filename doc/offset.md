# Offset bench

The offset bench runs the trim search of `rx_offset_cal` on the transistor slicers
under mute, with the front end in place and fixed-seed mismatch, and then measures
in mission mode what is left of each slicer's offset at the code the search kept, and
how far each trim moves its slicer. Both are referred to the summer input. It serves
the specification's rows `offset_residual` (at most 8 mV) and `offset_trim_range` (at
least 30 mV), each with 30 samples at tt, slow and fast. Every figure here is from the
schematic.

The bench is a command bench (`bench/offset.py`) that sign-off would call once for every
corner and sample. It runs the plain deck `bench/offset.sp`, written by
`bench/offset_deck.py` (`make offset-deck`), with the corner's header and cells, and
`bench/offset_measure.py` reads the run log and the waveforms. It is not in
`signoff/lane.toml` yet, because a sample takes about 100 CPU s and the 90 samples of
the two rows would take about 2.7 CPU hours against the CI's 180 CPU minutes (see the
failure note on the run time). `make offset CORNER=...` adds it as the bench `offset` to
a copy of the configuration (`build/offset/offset.toml`) and runs the 30 samples of one
corner as sign-off would, two at a time.

## What the deck holds

| Part | In the deck |
|---|---|
| bench transmitter | pad EMF through 50 ohm a side, DC-coupled at the centre tap `vct`; the EMF follows its source through a 100 ps RC |
| `rx_input`, `ctle1`, `ctle2` | as in the lane, both CTLEs muted by `mute_h` as in the lane top; CTLE codes at 0 (the boost banks are capacitive, so the code moves no DC level) |
| `dfe_core` | both summers and both L1, h2 and h3 tap inputs held at a static one (vcc and vcc - 0.3 V) |
| `err_latch` | on `s0`, as in the lane |
| `clk_buffer` | I clock from a bench source (vcc - 0.3 V +-0.15 V through 50 ohm, 15 ps edges) |
| `lvl_shift` | drives `mute_h` from the bench's `mute` |
| `bias`, three `idac` | trims of L1 0, L1 1 and the error latch; each bit line follows a source that `.control` sets, through a 20 ps RC |

The tap and dLev DACs are left out. At code zero their only current is the keep-alive
sink of about an eighth of an LSB (2 uA for h1 and dLev), equal on the two sides, so a
mismatch of a few percent between the two moves the summer output by well under
0.1 mV. Without them the tap pairs and the threshold cascodes carry no current. The L2
and L3 retimers and the error subsampler are left out too, and the L1 and error latch
outputs carry only their own wire.

## The logic's search

`rx_offset_cal` starts each slicer at code 0 under mute. Each step takes the majority
of 32 decisions at the present code and moves the trim one code against it (a majority
of ones raises the code). The first step whose majority differs from the one before is
the flip, at code k0. The search then goes on by the same rule until 64 majorities
have been taken, the flip's own included, at codes k0 to k63, and keeps
(k0 + ... + k63 + 32) >>> 6, the mean rounded half up. A step that would pass +-63
raises `cal_fail`. L1 0 and L1 1 search together, and the error latch starts when L1 0
is done, with L1 0 at its kept code, because L1 0's trim moves `s0`, which the error
latch reads.

For example, a slicer whose decision turns at 7.5 codes flips at 8 and then dithers
8, 7, 8, ..., so it keeps (32 x 8 + 32 x 7 + 32) >> 6 = 8. Its mirror image dithers
-8, -7, ... and keeps -7, because -7.5 rounds up.

## Memory of the latches

A latch remembers a run of equal decisions. The hold device that carries a held state
dissipates a few milliwatts, and the kit's card gives the two-stripe npn13G2 a thermal
time constant of about 5 ns (0.83 pF and 6.1 kK/W). After a run of ones that device is
warmer than its partner and favours another one, so the decision turns some codes
later than the track output does. In the logic every code is held for 72 ns (L1) or
192 ns (error latch) of decisions that are all equal (the input is muted and ngspice
has no noise), so each majority is taken with the memory of a long run of the majority
before it.

The search then depends on two codes of each slicer:

| Code | Meaning |
|---|---|
| `up` | after a run of ones at the code below, the lowest code that decides a zero |
| `low` | after a run of zeros at the code above, the highest code that decides a one |

After a majority of ones at k the next code k + 1 decides a one if k + 1 < `up`, and
after zeros the next code k - 1 decides a one if k - 1 <= `low`. With memory, `up` lies
above `low` + 1, and the dither walks the whole band between them and back, so the kept
code is near its middle. Without memory `up` = `low` + 1 and the dither alternates two
codes. The majority at code 0 before the search (`init`) sets the direction of the first
walk.

## Sequence

The supplies and `iref` ramp from zero in 20 ns under `uic`, because Newton from zero
fails on these circuits (see the lane's operating-point note). After 2 us, when `vbn`
is within 0.4% of its final value (tt sample 1), the bench clock starts with a period of
3 ns. L1 1 tracks while ck0 is high and decides on its falling edge; L1 0 and the error
latch track while ck0 is low and decide on the next rising edge.

The deck's `.control` block stops the transient where each hold phase ends, just before
the next clock edge, reads every held decision and sets the next codes at once, so each
new code settles for the whole track phase that follows. Each slicer goes through these
states:

1. Dwell: the clock runs at code 0 until the slicer has made 32 equal decisions in a
   row. That decision is `init`.
2. Walk: the code moves one code a period against the decision, as the logic's search
   does up to its flip, until the decision changes. That code is the flip, and gives
   `up` (after ones) or `low` (after zeros).
3. Dwell at the flip until 32 equal decisions of the new sign.
4. Walk back one code a period until the decision changes again, which gives the other
   code.
5. The logic's dithered search is applied to `init`, `up` and `low`, and the slicer is
   set to the kept code.

At 3 ns a period a run of 32 decisions lasts 96 ns, about as long as the logic's dwell
on an L1 code. The error latch counts its decisions from the first edge, so its first dwell is
usually complete when L1 0 is done, and its first decision with L1 0 at the kept code
starts its walk.

When all three are done, the clock is held high, mute is released, and each slicer's
trip point is found in track mode at its kept code and at code +63 and -63, with the
clock held high (L1 1) and then low (L1 0 and the error latch), and the other slicers at
their kept codes. Each trip point is found by a short search over pad EMF levels of
3 ns each, which starts 15 ns after the code changes, steps from a guessed track gain
until the output changes sign and then interpolates (Illinois) until a level lands
within 1.5 mV of the trip. A step of more than 4 mV gets two more slots to settle. The
windows' timing is that of the earlier deck: the slots sit a quarter period away from
the disabled clock source's edges, whose breakpoints must stay (without them three of
five runs of the earlier deck stopped with the self-heating NaN), and every stop checks
that it landed on its time.

The deck parameter `full_search=1` runs the logic's search decision by decision in
place of steps 2 to 5: after the dwell each period is one majority, as the earlier deck
did. `hold_codes=1` with `hold_l1_0`, `hold_l1_1` and `hold_error` sets the codes in
place of the searches (review R8).

## Figures

| Figure | Meaning |
|---|---|
| `code_SLICER`, `cal_fail_SLICER` | kept code, and 1 where the search saturated |
| `up_SLICER`, `low_SLICER`, `band_SLICER` | the two codes of the memory, and `up` - `low` - 1, the codes where either decision holds itself |
| `residual_SLICER_mv` | trip point at the kept code less the summer input with the pads at zero, mission mode |
| `residual_mv` | the largest magnitude of the three (row `offset_residual`) |
| `range_up_SLICER_mv`, `range_down_SLICER_mv` | trip point at code +63 less that at code 0, and at code 0 less that at -63 |
| `trim_range_mv` | the least of the six (row `offset_trim_range`) |
| `untrimmed_SLICER_mv` | trip point at code 0 less the summer zero |
| `summer_zero_mv` | summer input difference with the pads at zero, mission mode (the CTLE offset), the mean of all such levels |
| `step_SLICER_mv` | trim step at the summer input, the two full-code trips' difference over 126 |
| `track_gain_SLICER` | track output per volt at the summer input at the kept-code trip |
| `search_periods`, `window_levels` | clock periods of the searches, pad EMF levels of the windows |
| `attempts` | runs needed (see the failure note on the self-heating NaN) |
| `full_code_SLICER`, `full_residual_SLICER_mv`, `full_minus_short_*` | sample 1 only: the whole dithered search and its differences from the short way |
| `r8_code_SLICER`, `r8_cold_residual_SLICER_mv`, `r8_hot_residual_SLICER_mv`, `r8_drift_SLICER_mv` | sample 1 only: review R8 |
| `cpu_short_s`, `cpu_full_s`, `cpu_r8_cold_s`, `cpu_r8_hot_s`, `cpu_seconds` | CPU of each part and of the sample, failed attempts included |

A trip point is where a slicer's output in track mode crosses zero. It is taken from
the level nearest the crossing and the slope to the nearest level on the other side.
The trip at code 0 is taken back from the kept code along the mean step, which errs
only by the DAC's nonlinearity between code 0 and the kept code.

The measurement reads every decision that `.control` acted on back from the waveforms,
replays the states and the logic's rule by itself, and requires the codes and the kept
code that the deck printed. A held output under 100 mV, a decision the waveform does
not show, a search that does not end, a window with no crossing or with two, a garbled
trace line or waveforms that stop early raise an error, so the sample gives no figures
and fails.

## What the residual holds

The residual is taken against the summer input with the pads at zero. The search runs
with both CTLEs muted, as in the lane, so it cannot see the CTLEs' own offset, which
returns at the summer input when mute is released. The residual therefore holds the
difference between the summer input under mute and in mission (the CTLE offset, of which
`summer_zero_mv` is the mission part) as well as what the trims leave of the slicers' own
offsets (`untrimmed_SLICER_mv` + `summer_zero_mv` is the slicer's trip at code 0 against
a zero summer input). Cancelling the CTLE offset is the logic's work after adaptation
(second review, S1), which is not built.

The mission trip point is read in track mode. It holds every offset of the CTLE, summer
and track pair, and the trim, but not the hold pair's own offset, which a decision with
balanced heating would add (about 1 mV of sigma at the summer input for L1, more for the
error latch, whose track gain is 1.3 against L1's 3.5 to 4.5).

## Run time

A sample takes 121 to 164 clock periods of search and about 25 window levels. On the
machine shared with five other benches the short way took 90 to 209 CPU s at tt (mean
116 s), 82 to 114 CPU s at slow (mean 94 s) and 97 to 655 CPU s at fast (mean 149 s, the
655 s being a crawled attempt and its retry), failed attempts included; tt sample 2
alone on a quieter machine took 72 CPU s. The 30 tt samples took 4270 CPU s in all, the
15 slow ones 1671 and the 15 fast ones 2519. About 80 time points go to a clock period and
40 to a window slot, at about 4.5 ms each. Sample 1 adds the whole search, which costs
as much as the short way, and review R8 (a second short way at -40 C and a run with the
codes held at 105 C): 539 CPU s in all at tt, 355 at slow and 402 at fast.

The CI budget of about 20 CPU s a sample is not reached. Runs of 32 real decisions of
each sign are what the logic's memory needs, and the error latch's walks must come after
L1 0's, so a sample holds at least 96 clock periods (see the failure note on the run
time). `minutes = 35` in the copied configuration is three times the CPU of the heaviest run
seen, fast sample 4 (655 CPU s, a crawled attempt and its retry); sample 1 at tt took
539 CPU s.

## Results

Schematic, `signoff sim build/offset/offset.toml offset --corner CORNER --samples N -j 2
--out build/signoff/offset_CORNER` (the configuration that `make offset` writes), with sample k at seed k as in `signoff run`: 30 samples at
tt and 15 at slow and fast, because 30 at every corner did not fit the time of this work.
Residuals are signed and referred to the summer input.

| Corner | Samples with figures | Worst `residual_mv` (sample, slicer, code) | Within 8 mV | Least `trim_range_mv` (sample) | `summer_zero_mv` | `band` L1 0 / L1 1 / error (codes) | Attempts over 1 |
|---|---|---|---|---|---|---|---|
| tt | 29 of 30 | 33.52 (8, error latch, -13) | 9 of 29 | 51.65 (28) | -15.41 to 13.23 | 3-7 / 3-7 / 4-11 | samples 1 (3), 26 and 27 (2) |
| slow | 15 of 15 | 46.79 (8, error latch, -17) | 2 of 15 | 77.54 (1) | -19.17 to 15.98 | 2-6 / 3-6 / 5-8 | sample 8 (2) |
| fast | 15 of 15 | 22.74 (8, error latch, -10) | 10 of 15 | 41.12 (3) | -12.29 to 10.66 | 4-7 / 4-6 / 6-9 | samples 4 (2), 15 (3) |

tt sample 12 gives no figures: its first attempt was stopped by hand after 9 CPU minutes,
at period 106 in the error latch's second dwell, where it advanced at about 5 CPU s a
period against the usual 0.35. The first attempt of fast sample 4 crawled the same way
and then missed a stop, so it was run again (see the failure note on the self-heating
NaN).

`offset_trim_range` is met in every sample with figures. `offset_residual` is not: the
worst residual is 33.5 mV at tt, 46.8 mV at slow and 22.7 mV at fast, and within 8 mV in
9 of 29, 2 of 15 and 10 of 15 samples. Most of it is the CTLE offset (see above): the
summer input under mute and with the pads at zero in mission differ by -23.7 to 19.9 mV
at tt (sigma 9.9 mV), -29.2 to 25.0 mV at slow (sigma 14.3 mV) and -18.3 to 15.1 mV at
fast (sigma 8.9 mV), read from the same runs' waveforms. Against the summer input under
mute, which is all the search can see, the trips at the kept codes lie within 7.6 mV
(L1 0), 7.7 mV (L1 1) and 12.3 mV (error latch) at tt, within 10.9, 11.2 and 17.6 mV at
slow, and within 3.7, 4.0 and 4.5 mV at fast. The error latch's larger share is its track
trip against its clocked decision (see the open points).

### The whole search against the short way

Sample 1 of each corner runs the logic's dithered search decision by decision
(`full_search=1`), one majority a period after the first dwell, so its later majorities
carry the memory of a single decision, not of a run.

| Corner | Codes, short way (L1 0 / L1 1 / error) | Whole search less short way, codes | Whole search less short way, residual (mV) |
|---|---|---|---|
| tt | -5 / -4 / 29 | 0 / 0 / +1 | +0.03 / +0.02 / +1.26 |
| slow | -5 / -4 / 29 | 0 / 0 / 0 | +0.01 / +0.01 / -0.01 |
| fast | -4 / -3 / 30 | -1 / 0 / 0 | -0.67 / 0.00 / -0.69 |

The whole search and the short way keep the same codes except for one code of the error
latch at tt and of L1 0 at fast, which moves the residuals by 1.3 mV or less.

### Review R8

R8 trims at -40 C by the logic's rule (the short way), holds the codes and reads the
residual at 105 C, at the corner's process and supplies, on sample 1. `make offset-r8
CORNER=... SEED=...` runs it alone on one sample by hand.

| Corner | Codes at -40 C (L1 0 / L1 1 / error) | Residual at -40 C (mV) | Residual at 105 C, codes held (mV) | Drift (mV) |
|---|---|---|---|---|
| tt | -5 / -4 / 34 | 11.95 / 8.39 / 8.27 | 15.79 / 9.70 / 22.59 | +3.85 / +1.31 / +14.32 |
| slow | -5 / -5 / 37 | 14.17 / 9.33 / 8.28 | 17.92 / 9.98 / 23.92 | +3.75 / +0.65 / +15.64 |
| fast | -4 / -3 / 30 | 10.05 / 7.31 / 7.45 | 14.86 / 9.36 / 19.93 | +4.81 / +2.05 / +12.47 |

The error latch's residual moves by 12.5 to 15.6 mV between -40 and 105 C with its code
held, the L1 residuals by 0.6 to 4.8 mV.


## Open points

- `offset_residual` is not met. The search cannot see the CTLE offset under the lane's
  mute, so it returns in mission (the failure note on the mute level); the logic's
  correction after adaptation (second review, S1) is not built.
- The residual is read in track mode, which leaves out each latch's own hold-pair
  offset and counts the difference between the track trip and the clocked decision
  that the search centred. For the error latch this difference reaches 12 mV at tt and
  18 mV at slow. A figure from clocked decisions with balanced heating would settle which
  of the two the row should judge.
- The error latch drifts by 12.5 to 15.6 mV from -40 to 105 C with its code held (R8).
- A sample takes about 100 CPU s against the 20 that CI allows it, so the 90 runs take
  about 2.7 CPU hours (the failure note on the run time).
- Runs can stop at a rising clock edge with the self-heating NaN, and are run again with
  other tolerances; a sample whose five attempts all stop fails. Two first attempts
  crawled with tiny time steps (tt sample 12, stopped by hand, and fast sample 4, which
  missed a stop and was run again).
- Only 15 samples were run at slow and fast.

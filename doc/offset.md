# Offset bench

The offset bench runs the trim search of `rx_offset_cal` on the transistor slicers,
with the CTLE in front, under mute and with fixed-seed mismatch. It then measures
what is left of each slicer's offset at the code the search kept, and how far each
trim moves its slicer, both referred to the summer input. It serves the
specification's rows `offset_residual` (at most 8 mV) and `offset_trim_range` (at
least 30 mV), each with 30 samples at tt, slow and fast. Every figure here is from
the schematic.

## What the deck holds

`bench/offset.sp` is a plain deck, written by `bench/offset_deck.py` (`make
offset-deck`). `make offset` adds it as the bench `offset` to a copy of
`signoff/lane.toml` in `build/offset/offset.toml` and runs `signoff sim` on that copy,
once for every sample. The bench is not in `signoff/lane.toml` itself yet, because its 90
runs of 83 to 115 CPU s would add about 2.5 CPU hours to CI. `signoff sim` runs it and `bench/offset_measure.py` reads its run log
and waveforms afterwards and prints the figures.

| Part | In the deck |
|---|---|
| bench transmitter | pad EMF through 50 ohm a side, DC-coupled at the centre tap `vct`; the EMF follows its source through a 100 ps RC |
| `rx_input`, `ctle1`, `ctle2` | as in the lane, CTLE codes at 0 (the boost banks are capacitive, so the code moves no DC level); the CTLEs' own `mute` is held at 0, so mute still acts only through the switch in `dfe_core` |
| `dfe_core` | both summers and both L1, h2 and h3 tap inputs held at a static one (vcc and vcc - 0.3 V) |
| `err_latch` | on `s0`, as in the lane |
| `clk_buffer` | I clock from a bench source (vcc - 0.3 V +-0.15 V through 50 ohm, 15 ps edges) |
| `lvl_shift` | drives `mute_h` from the bench's `mute` |
| `bias`, three `idac` | trims of L1 0, L1 1 and the error latch; each bit line follows a source that `.control` sets, through a 20 ps RC |

The tap and dLev DACs are left out. At code zero their only current is the
keep-alive sink of about an eighth of an LSB (2 uA for h1 and dLev), equal on the
two sides, so a mismatch of a few percent between the two moves the summer output
by well under 0.1 mV. Without them the tap pairs and the threshold cascodes carry
no current. The L2 and L3 retimers and the error subsampler are left out too, and
the L1 and error latch outputs carry only their own wire.

## Sequence

The supplies and `iref` ramp from zero in 20 ns under `uic`, because Newton from
zero fails on these circuits (see the lane's operating-point note). After 2 us,
when `vbn` is within 0.4% of its final value (tt sample 1), the bench clock starts with a period
of 3 ns. L1 1 tracks while ck0 is high and decides on its falling edge, while L1 0
and the error latch track while ck0 is low and decide on the next rising edge.

The searches run in the deck's `.control` block. It stops the transient where a
latch's hold phase ends, just before the next clock edge, reads the held decision,
applies the search rule and sets the next code at once, so the new code settles
for the whole track phase that follows. The steps are:

1. Under mute, all slicers sit at code 0 for 4 periods (12 ns).
2. L1 0 and L1 1 then search together, one step a period each.
3. When L1 0 is done, the error latch waits 4 more periods at code 0 and then
   searches, with L1 0 held at its final code. L1 1 goes on meanwhile if it is not
   done.
4. When all three are done, the clock is held high and mute is released. The
   windows start 6.75 ns later.
5. With the clock held high (L1 1 tracking) and then low (L1 0 and the error latch
   tracking), each slicer's trip point is found at its final code and at code +63
   and -63, with the other slicers at their final codes.

Each trip point is found by a short search over pad EMF levels of 3 ns each. The
first level of a window comes 15 ns after its code changes, because the trim DAC
and the track pair's heating take tens of nanoseconds to settle after a step to
full code (the earlier deck, with 2 ns levels right after each code change, read
ranges 18 mV apart up and down on L1 0 of fast sample 1). The search first steps by 1.5 times the output over the guessed track
gain, never by less than 1 mV, until the output changes sign. Then it interpolates
between the two sides (Illinois), until a level lands within 1.5 mV of the trip. A
step of more than 4 mV gets two more slots to settle, because after a 30 mV step
the track output still moved by 7 mV in 6 ns. Usually 2 to 3 levels a window are
needed, 24 to 29 in all.

Two details of ngspice shape the timing. A stop that falls 8 ps after a breakpoint
of the clock source, or 60 ps after the stop before it, was missed, and the run went
on to its end. The window slots therefore sit a quarter period away from the clock
source's edges (which it keeps setting while disabled), the clock goes low at the
last read of the high pass, and every stop checks that it landed on its time, so a
missed stop voids the run. The disabled clock's breakpoints cost about 15 time points
each, but they must stay: with the source's period lifted for the windows, the steps
there grew to 600 ps and more, and tt sample 3 and both slow samples stopped in the
windows with the NaN of the bias block (runs in
`build/signoff/tried_no_clock_breakpoints`), while tt samples 1 and 2 ran 20% faster
with the same figures.

The pad EMF for a summer input level uses 4.08 V/V, the tt figure on nominal
devices. It only places the levels, because every level is read back at the
summer input itself.

The deck parameters `hold_codes=1` and `hold_l1_0`, `hold_l1_1`, `hold_error` set
the codes in place of the searches (review R8 below).

## Figures

| Figure | Meaning |
|---|---|
| `code_l1_0`, `code_l1_1`, `code_error` | final code of the trim search |
| `cal_fail_SLICER` | 1 where the search saturated |
| `residual_SLICER_mv` | trip point at the final code less the summer input with the pads at zero, mission mode |
| `residual_mv` | the largest magnitude of the three (row `offset_residual`) |
| `range_up_SLICER_mv`, `range_down_SLICER_mv` | trip point at code +63 less that at code 0, and at code 0 less that at -63 |
| `trim_range_mv` | the least of the six (row `offset_trim_range`) |
| `untrimmed_SLICER_mv` | trip point at code 0 less the summer zero |
| `summer_zero_mv` | summer input difference with the pads at zero, mission mode (the CTLE offset), the mean of all such levels |
| `step_SLICER_mv` | trim step at the summer input, the two full-code trips' difference over 126 |
| `track_gain_SLICER` | track output per volt at the summer input at the final-code trip |
| `search_periods` | clock periods from the start of the clock to the end of the searches |
| `window_levels` | pad EMF levels in all windows |
| `cpu_seconds` | ngspice analysis time of the run |

A trip point is where a slicer's output in track mode crosses zero. It is taken
from the level nearest the crossing and the slope to the nearest level on the other
side. The trip at code 0 is not measured but taken back from the final code along
the mean step (trip at the final code less the final code times the step). This
saves three windows, and it errs only by the DAC's nonlinearity between code 0 and
the final code.

The measurement reads every decision that `.control` acted on back from the
waveforms, applies the search rule to them by itself and requires the code that
the deck kept. A held output under 100 mV, a decision the waveform does not show, a
search that does not end, a window with no crossing or with two, a garbled trace
line or waveforms that stop early raise an error, so the run gives no figures.

## How the search equals the logic's

The search of `rx_offset_cal` starts at code 0 under mute, takes the majority of
32 decisions at each code, moves up after a majority of ones and down after a
majority of zeros, and stops at the first step whose majority differs from the
one before, keeping that later code. Transient noise is absent in ngspice, so the
32 decisions at one code are all equal and one held decision stands for their
majority. The deck applies exactly this rule, and the dwell at code 0 gives each
latch a run of equal decisions before the first step, as mute does before the
logic's search starts.

This matters, because the latches' own heating moves their decisions. The hold
pair device that carries a held state dissipates about 2.7 mW while it holds (3 mA
at about 0.9 V in L1), and the kit's npn13G2 (Nx=1) has about 11 kK/W with a
thermal time constant near 5 ns. A run of equal decisions therefore keeps that
device warmer than its partner, which favours the same decision, so the search
stops late. With data, both devices of the pair warm alike, so in mission the trip
sits near the track crossing, and the residual carries the difference.

The deck steps every 3 ns, faster than the logic's steps (72 ns for L1 and 192 ns
for the error latch), but the decisions before the step that changes are all equal
in both, so the heating at that step is the same.

The error latch reads `s0`, which L1 0's trim moves by about 1 mV a code, so its
search is only valid with L1 0 at its final code. The deck therefore runs it after
L1 0's. The logic runs the three searches together, L1 0 a step every 9 cycles and
the error latch every 24, so the logic reaches the same error code only where L1 0
finishes first, which is where the error code is more than 3/8 of L1 0's (see the
open points).

## What the residual leaves out

The mission trip point is read in track mode. It holds every offset of the CTLE,
summer and track pair, and the trim, but not the hold pair's own offset, which a
decision with balanced heating would add. The kit's 10% sigma of emitter area gives
that pair about 3.6 mV of sigma at the latch output, about 1 mV at the summer input
through the track gain of 3 to 4.

## Results

Schematic, `signoff sim build/offset/offset.toml offset --corner CORNER --samples N -j 1
--out build/signoff/offset_CORNER` (`make offset CORNER=... OFFSET_SAMPLES=N`), with
sample k at seed k as in `signoff run`. These are the runs that were made: samples
1 to 3 at tt and 1 and 2 at slow and fast. Residuals and trips are signed and
referred to the summer input.

| Corner, sample | Final code L1 0 / L1 1 / error | Residual (mV) | Untrimmed trip (mV) | Summer zero (mV) | `residual_mv` | `trim_range_mv` | Step (mV) | Periods / levels | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 12 / 11 / -17 | -6.5 / 2.2 / -13.1 | -17.8 / -8.2 / 4.1 | 8.2 | 13.1 | 59.1 | 0.94 / 0.95 / 1.01 | 38 / 25 | 87.1 |
| tt 2 | 21 / 11 / -10 | -0.0 / 1.4 / -6.7 | -21.6 / -9.4 / 5.7 | 8.3 | 6.7 | 61.6 | 1.03 / 0.98 / 1.24 | 40 / 25 | 92.4 |
| tt 3 | -24 / 16 / -18 | -10.5 / 6.0 / -1.1 | 16.9 / -10.8 / 17.9 | -1.1 | 10.5 | 60.6 | 1.14 / 1.05 / 1.06 | 51 / 25 | 115.4 |
| slow 1 | 9 / 10 / -17 | -11.4 / 2.8 / -20.4 | -22.5 / -9.7 / 3.5 | 10.1 | 20.4 | 76.8 | 1.23 / 1.25 / 1.41 | 35 / 26 | 83.1 |
| slow 2 | 20 / 11 / -9 | -1.2 / 1.5 / -9.3 | -28.2 / -12.8 / 6.2 | 10.7 | 9.3 | 81.2 | 1.35 / 1.29 / 1.72 | 38 / 26 | 96.5 |
| fast 1 | 15 / 12 / -17 | -2.9 / 1.4 / -7.5 | -13.3 / -7.0 / 4.6 | 6.4 | 7.5 | 42.2 | 0.70 / 0.71 / 0.71 | 41 / 27 | 105.5 |
| fast 2 | 21 / 10 / -11 | 0.1 / 0.8 / -4.6 | -15.4 / -6.5 / 5.0 | 6.1 | 4.6 | 45.1 | 0.74 / 0.73 / 0.88 | 41 / 25 | 104.8 |

In these runs the worst residual is 20.4 mV (slow sample 1), and only the two fast
runs meet the 8 mV of `offset_residual`. The error latch decides the worst residual
in six of the seven runs, and its residual is always negative: its untrimmed trip
sits 3.5 to 17.9 mV above the summer zero, but its search stops 9 to 18 codes down,
so it ends 1.1 to 20.4 mV below. Its held decision therefore changes up to 14 codes
after its track output did, more than L1's, whose residuals lie between -11.4 and
+6.0 mV. The least range is 59.1 mV at tt, 76.8 mV at slow
and 42.2 mV at fast, over the 30 mV of `offset_trim_range` in every run made. With
the windows settled, each slicer's up and down ranges now agree within 3.2 mV, except
the error latch of tt sample 3 (12.2 mV).

Where the earlier deck ran the same samples, the L1 codes agree within one code (tt
1, 2 and 3, fast 1 and 2, slow 1 and 2), and the L1 residuals within 2.1 mV. The error
codes differ, because L1 0 no longer moves with them.

## Run time

A run takes 83 to 115 CPU s (tt sample 2 in `build/exp`: 86.5 s, 26400 Newton
iterations at 7350 time points). About 3 ms goes to an iteration, 80% of it in device evaluation, so
the cost follows the time points:

| Part | Time points |
|---|---|
| power-up, 2 us | about 1000 |
| search, 35 to 41 periods | about 100 a period, nearly all in the 100 ps after each clock edge |
| windows, 24 to 29 levels | about 100 a level, mostly the small steps after each breakpoint of the disabled clock source |

The earlier deck spent 268 ns on walks over every code and 78 window levels, for 109
to 195 CPU s. The searches now end where the logic's end, and the error search no
longer needs a walk of its own for each L1 0 code, but the error latch searches after
L1 0, so a sample with codes near 20 still takes about 40 periods. The levers that
were measured are listed in the failure note on the run time. The plan's 10 CPU s a
run, or even 30, is not reached.

## Review R8 and R12

R12 asks for the trim range at the summer input at the highest summer gain of any
corner, the fast corner (1.43 in the DFE document's gains), against the plan's
+-50 mV in 0.8 mV steps. In the two fast runs the step is 0.70 to 0.74 mV on L1
and 0.71 to 0.88 mV on the error latch, and the ranges are 42.2 to 48.0 mV on L1 and
43.9 to 55.9 mV on the error latch, against the plan's 50 mV and over the row's
30 mV.

R8 asks for the residual at 105 C with the codes found at -40 C. `make offset-r8
OFFSET_SAMPLES=N` runs the bench at tt process and supplies at -40 C, passes the
final codes to a second run of the same sample at 105 C with `hold_codes=1`, and
prints both residuals. The hot residual is the trip at the held code less the hot
summer zero, found in the same windows as the cold one.

One sample was run (`make offset-r8 OFFSET_SAMPLES=1`, runs in `build/offset/r8`,
tt process and supplies):

| Slicer | Code at -40 C | Residual at -40 C (mV) | Residual at 105 C, code held (mV) |
|---|---|---|---|
| L1 0 | 16 | -4.5 | 0.3 |
| L1 1 | 14 | 2.0 | 9.1 |
| error latch | -18 | -9.0 | -12.3 |

The residuals move by 4.8 mV (L1 0), 7.1 mV (L1 1) and 3.4 mV (error latch) from
-40 to 105 C with the codes held, so R8 is not met on this sample, and L1 1 alone
would already exceed 8 mV hot. The cold run took 94.9 CPU s, and the hot run, which
has no search, 40.6 CPU s.

## Proposal: a search from both sides

The residual comes from the slicers' own decisions: a held decision changes some
codes away from the code where the track output changes sign, mostly late (the
heating of a long run of equal decisions), and for some samples early (the hold
pair's own offset, as L1 0 of tt sample 1). A search that does not stop at the first
change but turns back there, and stops at the next change, brackets the trip from
both sides. Keeping the lower middle of the two changed codes cancels a hysteresis
that is alike both ways. In `rx_offset_cal` this is one more state and a 7-bit
register for the first changed code. The search takes about twice the hysteresis
in extra steps (8 to 13 more periods in the deck), well inside the offset time-out.

The deck runs this search with `both_sides=1` (`signoff sim signoff/lane.toml
offset --corner CORNER --samples N -j 1 --at both_sides=1 --out
build/signoff/offset_both_CORNER`), on the same samples (slow and tt only):

| Corner, sample | Final code L1 0 / L1 1 / error | Residual (mV) | `residual_mv`, both sides (one side) | Periods, both sides (one side) | CPU (s) |
|---|---|---|---|---|---|
| tt 1 | 9 / 8 / -10 | -9.3 / -0.9 / -8.5 | 9.3 (13.1) | 48 (38) | 101.7 |
| tt 2 | 19 / 8 / -5 | -2.5 / -1.8 / -2.5 | 2.5 (6.7) | 49 (40) | 101.7 |
| tt 3 | -22 / 13 / -17 | -8.4 / 2.8 / 2.7 | 8.4 (10.5) | 64 (51) | 130.8 |
| slow 1 | 7 / 8 / -12 | -13.9 / 0.2 / -15.3 | 15.3 (20.4) | 43 (35) | 93.3 |
| slow 2 | 18 / 9 / -3 | -4.2 / -1.3 / -1.4 | 4.2 (9.3) | 47 (38) | 93.4 |

The proposal is not applied to the logic. Over these five runs it lowers the worst
residual from 20.4 to 15.3 mV and meets 8 mV in two runs against none. It helps most
where the error latch's late change dominates (slow sample 2: -9.3 to -1.4 mV), but
it moves L1 0 of tt sample 1 and slow sample 1 further from zero (-6.5 to -9.3 mV
and -11.4 to -13.9 mV), because there the first change comes early, not late. The 8 mV row needs
both this and a smaller difference between the held decision and the track trip,
for example hold pairs with more emitter stripes (the kit's thermal resistance falls
roughly as Nx^-0.9).

## Open points

- The row `offset_residual` is not met. The search stops where the held decision
  changes, which the latches' heating and hold-pair offsets move by several trim
  steps (see the proposal above).
- The mission trip is read in track mode, so the residual leaves out the hold pair's
  offset, which the decision in mission carries. A figure from clocked decisions
  with data-like heating would settle which of the two the row should judge.
- `rx_logic` starts the error latch's search with L1 0's. Where the error search
  ends first (error code under 3/8 of L1 0's), the error latch is trimmed against
  an L1 0 code that later moves by a few codes, about 1 mV each at `s0`. Starting
  the error search when L1 0's is done fits the offset time-out (at most 64 x 9 +
  64 x 24 = 2112 cycles against 2500) and makes the logic's error code the bench's.
- A run takes 83 to 115 CPU s, against under 10 s in the plan's CI budget, so 90
  runs take about 2.5 CPU hours (see the failure note on the run time).
- The bias block's PTAT core can stop a run with a NaN ("Timestep too small ...
  xbias.xqb8"). It happened when mute was released with the clock running (now held
  first), when a stop came 0.7 ns before an edge (now just before it), and with
  relaxed tolerances (see the failure notes). None of the runs reported here showed
  it, but it remains a numerical hazard of every deck that clocks this bias block,
  and a voided run leaves both rows unmeasured.
- Mute leaves most of the CTLE offset at the summer input, not under 20% as the
  mute switch's comment in `dfe_core` says. The trims then cancel what mute leaves.
- The full 30 samples at each corner were not run.

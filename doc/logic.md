# Receiver logic

The logic in `logic/` trains the lane at link-up and then keeps it trained in the
background. It takes the 64-bit word and the error bit from the deserialiser on
`clk250`, pairs the words into a 128-bit word on `clk125`, and drives every code
of the lane: the CTLE boosts, the three tap DACs, the error threshold and the three
offset trims. Everything except the gearbox's first stage runs on `clk125`, and
every flop has an asynchronous reset on `rst_n`. No output of the logic reaches
the dividers, which free-run (review R7).

| Module | Function |
|---|---|
| `rx_gearbox` | two `clk250` words into one `clk125` word, earlier word in bits 63:0, with both error bits |
| `rx_train` | sequencer, error-slot search, CTLE search, time-outs and status |
| `rx_sslms` | data-filtered sign-sign LMS for h1, h2, h3 and dLev, and the eye probe of the CTLE search |
| `rx_offset_cal` | trim search of one slicer (three instances) |
| `prbs_gen`, `prbs_chk` | PRBS7 and PRBS31, 128 bits a cycle |
| `rx_regs` | control and status registers |
| `rx_logic` | top: the lane's code ports and the register port |

Codes leave the logic in the lane's sign-and-magnitude form (bit 6 is the sign, 1
is negative) with the conventions of doc/blocks.md ("Bias"). Inside, they are
two's complement from -63 to +63.

## Sequencer

After reset, and after every start request, `rx_train` steps through the modes
below. A start request (CONTROL bit 0) from any mode, FROZEN included, restarts at
RESET and clears the status and `cal_fail`.

| Mode | Code | What happens | Ends |
|---|---|---|---|
| RESET | 0 | codes at zero, trims cleared, `mute` asserted | after 16 cycles |
| OFFSET_CAL | 1 | trim searches of L1 0 and L1 1 together under `mute`, then the error latch's, then the error-slot search with `mute` released, dLev and taps at zero | slot found |
| CTLE_SEARCH | 2 | 16 CTLE candidates, each adapted and probed | best pair set |
| DFE_ADAPT | 3 | taps and dLev from their start registers, majority of 4 | after 2000 cycles |
| MISSION | 4 | background tracking of h1 to h3, dLev and CTLE2, majority of 16 | start request or time-out |
| FROZEN | 5 | every code held, every loop stopped | start request |

Every step except FROZEN has a time-out counted in `clk125` cycles (8 ns) from the
step's first cycle. In MISSION it counts quiet cycles instead, in windows of 64
cycles. A window is quiet when fewer than 8 of its 128 error samples are usable, or
when dLev is under half the code it had on entering MISSION. An idle line first
shows as a run of zeros, and if noise then gets the taps going, the loops lock onto
their own decisions at a small dLev (doc/failures/rx_train-idle-watchdog.md). A time-out, a trim at the end of its range, a missing error slot, a
dLev outside its range after DFE_ADAPT or a CTLE search without a usable pair ends
in FROZEN, so the link never enters MISSION after a failed calibration.

| Status | Meaning | `cal_fail` |
|---|---|---|
| 0 | no fault | 0 |
| 1 | RESET time-out | 0 |
| 2 | OFFSET_CAL time-out | 0 |
| 3 | CTLE_SEARCH time-out | 0 |
| 4 | DFE_ADAPT time-out | 0 |
| 5 | MISSION time-out: quiet windows (signal lost) | 0 |
| 6 | a trim reached +63 or -63 without its majority changing | 1 |
| 7 | no unique error slot | 1 |
| 8 | dLev at 0 or at 63 at the end of DFE_ADAPT | 0 |
| 9 | no CTLE pair with dLev inside its range and an open probe | 0 |

The CTLE and DFE time-outs follow the training budget of the plan, 60 us for the
CTLE search and 40 us for DFE adaptation. The offset time-out, 36 us for the trim
searches and the slot search, covers the longest calibration that can succeed
(see "Offset calibration" below), which is more than the plan's 20 us. The three
time-outs and the 62.5 us of the 1e6-bit PRBS31 window still add up to 198.5 us,
inside the 200 us of the training row. The steps themselves take about 18 us,
46 us and 16 us with the typical parameter case.

| Register | Default | Time |
|---|---|---|
| TIMEOUT_RESET | 64 | 0.5 us |
| TIMEOUT_OFFSET | 4500 | 36 us |
| TIMEOUT_CTLE | 7500 | 60 us |
| TIMEOUT_DFE | 5000 | 40 us |
| TIMEOUT_MISSION | 1250 | 10 us of quiet windows |

### Offset calibration

Each slicer has its own `rx_offset_cal`. L1 0 and L1 1 search side by side. The
error latch reads the summer output that L1 0's trim moves (about 1 mV a code at
`s0`), so its search starts only when L1 0's is done and L1 0 holds its kept code.
A failed search ends the calibration at once.

The trim starts at code 0. A step waits 8 cycles for the DAC and the pipeline to
settle, then takes the majority of 32 decisions of that slicer: the 32 even bits
(L1 0) or odd bits (L1 1) of the first half of one word, or 32 error bits, which
arrive two a cycle. More than 16 ones means the slicer output sits positive, so
the trim goes one code up (a positive trim moves the summer output negative),
otherwise one code down. The first step whose majority differs from the one
before is the flip, at code k0. The search does not stop there. It goes on by the
same rule until 64 majorities have been taken, counting the flip's own, at codes
k0 to k63, and keeps their mean rounded half up, (sum + 32) >>> 6 in two's
complement. With no offset the noise decides the walk, and a kept trim of 0 is
the normal result.

We dither because the latches remember their decisions. After a run of equal
decisions the hold device that carried them is warmer than its partner and
favours the same decision, so a search that stops at the flip stops late: the
offset bench saw the error latch stop 9 to 18 codes past its trip (schematic,
"Offset bench", "Results"). Past the flip the walk turns late in
both directions, so a memory that is alike both ways cancels in the mean. For
example, with the trip at +5.4 codes and a memory worth 2.7 codes, the walk goes
up to code 9 before its majority turns, then swings between codes 2 and 9, and
the mean of the 64 codes is 5.5, so the search keeps 6. A search that stopped at
the flip would keep 9.

A step that would pass +63 or -63 raises `cal_fail` with status 6, before or
during the dither. Noise can carry the dither onto the end of the range, so a
trip within a code or two of +-63 can fail where a search without dither would
have stopped on it.

A search takes |k0| + 64 majorities, 9 cycles each on L1 and 24 on the error
latch. The longest that can succeed has its flip at +-63, 127 majorities, so the
calibration can take 127 x 9 cycles for L1 0, 127 x 24 for the error latch after
it, and 137 for the slot search, 4328 cycles (34.6 us). The model with trips at
+62 codes on L1 0 and -62 codes on the error latch left OFFSET_CAL after 34.69 us
(`+scenario=offset`, by hand), and TIMEOUT_OFFSET's 4500 cycles cover it. With
no offset the calibration takes 18.4 us against 1.6 us for the search that
stopped at the flip, so the dither moved the logic bench's training time from
127.05 us to 143.83 us (seed 1). The model bench at tt on the schematic's
parameters (`signoff sim signoff/lane.toml model --corner tt -j 1`, run folder
`build/signoff/cal_model_tt`, 288 CPU s) trained in 144.09 us against 127.05 us
in the clean-clone CI before the dither, with 0 errors in 1000320 PRBS31 bits and
a tracking margin of 72.70% (71.81% before). Each `rx_offset_cal` holds a 6-bit
count of majorities and a 13-bit sum of codes.

### Error slot

With the threshold at zero the error latch is a second phase-0 slicer. For 128
cycles (256 error samples) the sequencer counts, for each of the 32 even positions
p of the word, how often `rx_err` equals bit p. The slot is the position with the
most agreements, and it must agree on at least 240 of the 256 samples while every
other position stays under 192 (75%), otherwise `cal_fail` is set with status 7.
The taps then use the bits at slot - 1, slot - 2 and slot - 3, reaching into the
previous word where the slot is below 3.

### CTLE search

CTLE1 is swept from 0 to 7 with CTLE2 at its start code (4), then CTLE2 from 0 to 7
with the best CTLE1. Taps and dLev start at zero for the first candidate and carry
over from one candidate to the next. Each candidate gets 8 settling cycles and then
adapts taps and dLev, and the loops then stand still for a probe of 150 cycles that
scores the pair.

The probe estimates how far the lowest ones sit above the slicer, in threshold
codes, which are the same volts for every pair. Its threshold starts at the adapted
dLev, near the median of the ones, and walks. A cycle with a usable one below it
moves it down a code at once, and 15 usable ones above it since the last move lift
it a code, so it settles where about one usable one in 16 falls below it. Over
the last 64 cycles of the probe the threshold's code is summed, and the pair with
the highest sum wins. For example, at tt on the model bench's parameters (seed 1, 25
C) the sum went from 467 on CTLE 0 and 4 (probe near 7 codes) to 1492 on CTLE 7 and
7 (near 24 codes). The model's `eye` scenario on each candidate's own codes gave 160
and 417 mV of inner eye on PRBS7 for the two, and where the sums of two of the 16
candidates ranked them against their eyes, the eyes differed by at most 10.3 mV (by
hand, with a copy of the logic that prints each candidate).

Because the probe reads the error latch itself, noise counts against a pair as ISI
does, so on silicon a pair whose boost lifts the noise scores lower. The model's
noise is the same at every pair, which is one reason why its trainings end on the
high boost codes (CTLE1 6 or 7).

The probe starts from dLev, so dLev must have settled first. A candidate adapts for
at least 200 cycles and then until dLev has stepped both up and down since cycle
100, with at most 300 cycles. In the 16 trainings at tt below, every candidate's
dLev had settled by cycle 200, the first candidate's and the one after CTLE2 jumps
from 7 to 0 included. Had dLev lagged all the same, the probe would start below the
ones, climb one code for every 15 of them and score low, so a lagging dLev reads as
a small eye and never as a large one. A pair whose dLev ended at 0 or at full scale
scores 0, and so does a pair whose probe sits at 0, which is a closed eye. The
earlier candidate wins a tie. With no pair above 0 the search ends in FROZEN with
status 9.

The search this replaces counted the usable ones under 15/16 of each pair's own
dLev. That is a spread relative to each pair's level, not an inner eye, and a dLev
that had lagged below the ones read as a perfect score (failure note "CTLE search:
the probe's score does not rank the pairs by their eye").

A candidate takes 358 cycles when dLev has settled at 200 and 458 at most, so the
search takes 45.8 us in the model and at most 58.6 us, within TIMEOUT_CTLE.

A quantile of about 1 in 16 is not the inner eye over 1e6 bits, which rare patterns
set. At slow this ranks the high boost pairs too well. On the model bench's slow
parameters 9 of 16 trainings ended under 260 mV of inner eye against 3 of 16 before,
although the lowest rose from 107.8 to 235.9 mV (failure note above, section "What
is still open at slow").

### Sign-sign LMS

Each `clk125` word carries two error samples, one in each half, at the slot. A
sample is used only when its own decision d(k) has the threshold's sign (review
R3). It then votes sign(e) for dLev and sign(e) x sign(d(k-i)) for tap i. Once the
majority count of samples (4 in training, 16 in MISSION, register MAJORITY) has been
used, every code moves one LSB towards its vote and stays on a tie. dLev never
steps below 0: a negative threshold would turn the data filter to the zeros and
the loop would settle on the negative level (doc/failures/rx_sslms-dlev-sign-flip.md).

In MISSION, every 4096 cycles CTLE2 moves one code up when h1 is above +24 codes
and one code down when it is below -24, so that a drifting channel moves the CTLE
before it uses up the h1 range.

### PRBS

`prbs_gen` and `prbs_chk` use x^7 + x^6 + 1 or x^31 + x^28 + 1 (CONTROL bit 1,
PRBS31 after reset), with bit 0 of the word first. The checker predicts each word
from the received bits until two clean, non-zero words in a row, then runs its own
generator from that state, so every wrong bit counts once. A word with more than 32
wrong bits drops the lock. Writing CONTROL bit 2 clears both counters and the lock.

## Registers

The register port is synchronous to `clk125`. A write takes `reg_addr`,
`reg_wdata` and `reg_write` at a rising edge. `reg_rdata` follows `reg_addr` one
cycle later.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0 | CONTROL | write | 0 start (pulse), 1 PRBS31, 2 clear the checker (pulse) |
| 1 | STATUS | read | 2:0 mode, 6:3 status, 7 `cal_fail`, 13:8 error slot, 14 checker locked |
| 2 | CODES0 | read | 2:0 CTLE1, 5:3 CTLE2, 12:6 tap1, 19:13 tap2, 26:20 tap3 |
| 3 | CODES1 | read | 6:0 dLev, 13:7 trim0, 20:14 trim1, 27:21 trime |
| 4 | START_TAPS | read, write | start codes of DFE_ADAPT: 6:0 tap1, 13:7 tap2, 20:14 tap3, 27:21 dLev (reset 0) |
| 5 | START_CTLE | read, write | 2:0 CTLE1 (reset 0), 5:3 CTLE2 (reset 4) |
| 6 to 10 | TIMEOUT_RESET to TIMEOUT_MISSION | read, write | 15:0 cycles, defaults above |
| 11 | MAJORITY | read, write | 5:0 training (4), 11:6 MISSION (16) |
| 12 | PRBS_ERRORS | read | wrong bits since the last clear |
| 13 | PRBS_WORDS | read | locked words checked since the last clear |

## Checks

| Target | What it does |
|---|---|
| `make logic-lint` | Verilator lint of `logic/` |
| `make logic-synth` | yosys `read_slang` and `synth`, log in `build/logic/synth.log` |
| `make model-build` | the model executable `build/model/rx_model_sim` (also part of `make all`) |
| `make logic-bench` | the logic bench in `build/logic/bench` |
| `make logic-reset` | the Icarus reset test alone |
| `make training-plot` | the training trace below |

`make logic-lint` runs `verilator --lint-only -Wall` (clean), and `make logic-synth`
reads the logic with yosys's built-in `read_slang` and maps it with `synth` (12500
generic cells, 1333 of them flops). The kit's OpenROAD flow is a separate step.
`python3 -m pytest -q tests/test_logic.py` tests the bench's own measurements and,
in Icarus, the update of `rx_sslms`: 32 samples whose decision is against the
threshold's sign move nothing (review R3), and 32 usable samples at a majority of 4
move dLev and h1 by exactly 8 codes in the right direction. The CTLE probe is run on
its own too: from dLev 20, six cycles with a usable one below the threshold take it
to 14, 48 usable ones above it take it up 3 codes, and the sum holds the level of
exactly the cycles it was asked for. It also runs `rx_offset_cal` in Icarus against
slicers with and without memory, trips of either sign and trips beyond the range,
and requires the code, `fail` and the number of cycles that the search rule gives
when written out in Python.

## Logic bench

`bench/logic.py` is the command bench `logic`. It builds the model of doc/model.md
from the current `logic/` and `model/` sources in its run folder, runs the cases
below on the parameter case `tests/cases/logic_params_tt.txt`, and prints
`failures` (failed checks) and `reset_unknowns`. A case whose model run cannot be
made, or whose figures are missing, stops the bench with a non-zero exit. A model
run that stops because the design failed (exit 3) counts as a failed check.

The parameter case comes from the budget's cursor table at tt (`make budget
CORNER=tt`) and the DFE core's gains at tt in doc/dfe.md, written by
`bench/logic_case.py`. It has a stated noise of 2 mV rms and no jitter, and no
temperature or supply slopes, because it tests the loops, not the margins. The
CTLE search cases run instead on `tests/cases/model_params_tt.txt`, a copy of the
parameter file that the model bench wrote at tt (schematic blocks, with the
temperature rows and slopes), because the search's fault showed only there.

| Case | Checks |
|---|---|
| `train` | MISSION, status 0, PRBS31 error-free over at least 1e6 bits, training at most 200 us, slot found equals the true slot, positive margin |
| `offset_l1_0`, `offset_error` | an offset of +90 mV on L1 0 or -300 mV on the error latch, beyond the trim range: FROZEN, status 6, `cal_fail`, MISSION never reached |
| `memory` | each slicer's trip moves 10 mV at the summer input towards the decision it has been holding (model parameter `memory`, about the error latch's late stop in the offset bench), with offsets that put the true trips at -14.7, +7.8 and +19.0 codes: calibration passes (CTLE_SEARCH, status 0), and each kept trim lies within 2 codes of its slicer's true trip |
| `start_0` to `start_5` | a start request in each mode: RESET on the next cycle, then MISSION again |
| `timeout_reset`, `timeout_offset`, `timeout_ctle`, `timeout_dfe` | a time-out shorter than the step: FROZEN with statuses 1 to 4, MISSION never reached |
| `timeout_mission_1`, `timeout_mission_2` | the transmitter goes idle in MISSION (seeds 1 and 2): FROZEN with status 5 |
| `prbs_planted_1`, `prbs_planted_7` | 1 and 7 bits flipped at the deserialiser output in MISSION are counted exactly |
| `r3_zeros` | 1000 cycles (128000 UI) of zeros in MISSION move no tap, dLev or CTLE code |
| `r3_dlev_0`, `r3_dlev_63` | dLev started at 0 and at 63 ends within 2 LSB of the main cursor (mean over the PRBS window) |
| `r1_taps_0`, `r1_taps_63` | taps started at 0 and at +63 end within 2 LSB of each other, CTLE codes equal |
| `r7_seed_2` to `r7_seed_5` | divider power-up state from four more seeds: MISSION, PRBS31 error-free, slot found equals the true slot |
| `ctle_search_cold_1` to `_8`, `ctle_search_warm_1` to `_8` | third review, U7: training with seeds 1 to 8 at -40 and 25 C on the model bench's tt parameters: MISSION, status 0, PRBS31 error-free, and an inner eye of at least 260 mV |

The reset test compiles the logic in Icarus (`iverilog -g2012`) with a testbench
that drives every input from time zero (random data and error bits, clocks
running, reset low for 10 `clk125` cycles) and samples every one of the 353 output
bits at each `clk125` edge from 2 cycles after power-up to 400 cycles. The figure
`reset_unknowns` counts the output bits that were unknown at any of those edges.
So every output must be known within 2 `clk125` cycles of power-up with reset
asserted.

### Results

From `signoff sim signoff/lane.toml logic --corner tt -j 1` (model, typical
parameter case, run folder `build/signoff/logic_tt`): 163 checks, `failures = 0`,
`reset_unknowns = 0`, 62 CPU s with the model's build.

| Figure (seed 1) | Value |
|---|---|
| Training to the end of the PRBS31 window | 142.80 us (MISSION reached at 80.22 us) |
| PRBS31 bits and errors | 1000320 bits, 0 errors |
| Codes at the end (CTLE1, CTLE2, tap1, tap2, tap3, dLev) | 7, 7, -4, -11, -10, 33 |
| Trims (trim0, trim1, trime) | 0, 0, 0 |
| Mean dLev over the window against the main cursor | 33.5 against 33.8 codes |
| Inner eye and margin at an estimated 1e-12 | 570 mV and 532 mV at the summer output, 2 mV rms noise, no jitter |

The CTLE search cases ended on CTLE1 6 or 7 and CTLE2 6 or 7 in all 16 runs, with
inner eyes of 333.5 to 376.1 mV at -40 C and 314.9 to 348.9 mV at 25 C. The same
bench on the logic before this search (a scratch copy of the tree with this bench
and case) failed two of them, `ctle_search_warm_5` at 187.8 mV on CTLE 1 and 4 and
`ctle_search_warm_6` at 256.7 mV on CTLE 2 and 4, and passed every other check.

In the `memory` case the kept trims were -14, 7 and 19 against true trips of
-14.71, +7.84 and +19.05 codes, 0.71, 0.84 and 0.05 codes away. The same case on
the search that stopped at the flip (the logic of main before the dither, in a
scratch copy with this model and bench) kept trims 10.29, 9.16 and 9.95 codes
away, and failed those three checks of 99. Over seeds 1 to 8 of the same case (by
hand, `+scenario=offset`) the dithering search kept every trim within 1.05 codes of
its trip, and the search that stopped at the flip 8.95 codes or more away.

![Training trace](plots/training_trace.png)

The trace comes from `make training-plot` (model, seed 1, typical parameter case).

### Planted fault

`tests/faults/logic_filter_sign.patch` inverts the data filter's sign test in
`rx_sslms`, so the loops learn from the zeros. dLev then runs down to 0 and
training ends in FROZEN. On a patched copy the bench gave 41 failed checks of 82
(by hand, `python3 bench/logic.py` on the patched tree; `[[fault]]` entry
`logic_filter_sign`, row `logic_bench`).

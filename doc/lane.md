# Lane bench

`bench/lane.py` runs the whole receiver as transistors at one corner: the bench
transmitter sends PRBS7 at 16 Gb/s through the channel model and the pads, and the
bench compares what comes out of the 64 streams with what was sent. `signoff run`
calls it once a corner as the command bench `lane`, with the kit header and the
leaf cells in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. By hand, `make lane-bench
CORNER=tt` runs the same steps in `build/lane/tt`.

## Steps

1. **IP check.** The leaf cells and the lane top may hold kit-device instances
   only. Any R, C, L, B, E, F, G, H, S, W, T, A, D, Q, M, V or I element inside a
   subcircuit stops the bench.
2. **Codes.** An AC and noise run of CTLE1 into CTLE2 over all 64 code pairs, and
   staircase sweeps of the DFE core with the error latch, give the front end's response
   and noise, the summer gain, its 10% compression level and the tap and dLev steps at
   this corner. The budget (`budget/budget.py`) takes the response, the noise and the
   compression level, and its sign-sign LMS picks the CTLE codes, the sampling instant,
   taps and dLev in mV. Where no code pair meets its residual and compression rules the
   budget says so and the bench stops. The model's parameters are then measured at the
   same corner (doc/model_params.md), and the logic is trained on the model (`train`
   scenario, seed 1). The lane runs the logic's codes. The budget's codes, turned into
   DAC codes through the measured steps, are printed beside them as `budget_code_*` for
   reference. A model that cannot be built or trained stops the bench. Once the codes
   are known, one more staircase finds the error latch's decision point at the logic's
   dLev code (`threshold_CODE_lifted`, below).
3. **Clock phase.** A transient of the clock buffer with the lane's clock load
   gives the delay from the bench clock's EMF to the buffered crossing, and a step
   through the summer gives its delay. A second transient of the same deck measures
   L1's aperture delay (below). The I clock is placed so that L1's sampling instant
   of bit 0 falls on the budget's sampling instant at the summer output: half a UI
   to the middle of the bit, the pulse peak from the budget with the channel line
   at 1 ns, the budget's offset from the peak, and the summer delay.
4. **Power-up and lane transient, in one run.** The lane deck solves no operating
   point. The supplies and `iref` ramp from zero under `uic` with every signal source
   static (the transmitter at half its swing, clocks at their first level, dLev at
   zero). Every code is zero until 5 us and then loads over 1 ns, as the logic writes
   its codes after reset. A bench current of 120 uA into each divider's slave output gives the two
   dividers a defined state, and it is released at 5 us. It also gives the `clk2g`
   converter 45 mV of input, enough to force its CMOS stages over within 200 ns of the
   start at every corner. With 40 uA the fast converter crept through its threshold and
   the first attempt stopped at 217 ns (failure note "Lane bench: the fast power-up
   stopped in the clk2g converter's CMOS stages"). 6 us after the start, where the bias
   has settled, the stimulus starts in the same transient: the
   transmitter's PWL moved by `td=`, the clock delays and the dLev switch written at full
   precision. Two isolated pacing nodes (sines at 31 and 43 GHz on 1 pF, starting with the
   stimulus) keep the steps near 1.5 ps without breakpoints, and the run is integrated
   with `.option method=gear maxord=2`. A power-up that stops is tried again with another
   ramp or step (`LANE_POWER_UP_ATTEMPTS`). The threshold code is zero until the middle of
   the compared window and the trained dLev after it.
5. **Time axis.** The record starts 10 ns before the stimulus, and the bench takes 6 us off
   its time axis, so that every figure below is timed from the start of the stimulus.
6. **Compare** on the saved waveforms, then the figures below.
7. **Model eye.** The model's `eye` scenario runs at the lane's codes on the same
   parameter file, and its inner eye is compared with the transistor eye.

Every deck of the bench, the sweeps and the clock deck included, powers up from
zero the same way and starts its stimulus 6 us later, because Newton from a guess failed
on them at the slow corner (`doc/failures/lane-operating-point.md`,
`doc/failures/lane-bias-settling.md`). Their codes load at 5 us as the lane deck's do. The error
latch and L1 of phase 0, which hold from the ramp on under the block decks' static clock,
get 100 uA into one output each from 30 ns until 5 us, as the divider start does for the
dividers, and the block decks' first attempt ramps the supplies over 20 ns. With these, every block
deck powers up at its first attempt at tt, slow and fast (failure note "Lane bench: block
decks that needed a second or third power-up attempt").

## L1's sampling instant

L1 does not decide at the crossing of its clock. The aperture bench (`aperture`, in the
clock deck: clock buffer, DFE core, the L2 and L3 retimers, error latch, subsampler,
bias and real `idac` cells at code zero) finds where it does. The summer input makes
one transition per clock cycle, alternately up and down, and each one comes 1 ps later
against its rising clock edge than the one before. Over 46 cycles the summer output's
zero crossing walks from about 35 ps before the buffered crossing to 10 ps after it,
and L1 0's decision is read 0.6 UI after each edge. Transitions early enough are taken
and later ones are missed. The aperture delay is the middle between the last transition
taken and the first missed, averaged over the rising and the falling transitions. The
two differ by about 5 ps, as an input offset of L1 would make them, and each direction
is resolved in 2 ps steps, since the transitions alternate. A sweep that finds
no flip, or an L1 that takes a later transition after missing an earlier one, stops the
bench.

L1 decides about 4 ps before the buffered crossing (schematic, the aperture step run
alone by hand on the clock and summer delays of the lane runs below):

| Corner | `block_l1_aperture_ps` (rising, falling) | CPU of the aperture run |
|---|---|---|
| tt | -4.11 ps (-6.73, -1.48) | 107 s |
| slow | -4.44 ps (-7.16, -1.73) | 101 s |
| fast | -4.00 ps (-6.56, -1.44) | 113 s |

An earlier vernier of 61 cycles from 25 ps before the crossing gave the same means within
0.01 ps (-4.12, -4.45 and -4.01 ps) for 158 to 176 CPU s.

The figures above were paced by breakpoints every 2 ps. ngspice cuts the step to a tenth
after a breakpoint and restarts at first order, so the 4.65 ns record took 11,000 time
points. The run is now paced by two sines of 62 and 86 GHz on isolated 1 pF capacitors
(`APERTURE_PACING` in `bench/lane.py`), whose truncation error holds the mean step at 1.3 ps
with no breakpoints, about 3,400 points. Every L1 decision of the vernier stayed the same,
at all three corners, and the aperture moved only because its offsets, read by linear
interpolation on the coarser steps, moved by 0.04 ps at tt and 0.08 ps at fast on average. A third run at fast, paced at 124 and 172 GHz (0.7 ps
steps), gave -4.02 ps, so the old figure was the nearer one by 0.09 ps, which is well under
the 2 ps resolution of each direction. The aperture step was run alone by hand
(`clock_figures`, then `aperture_figures` of `bench/lane.py` on a `Context.by_hand` folder,
the second on the clock and summer delays of the first run), schematic, recorded by hand:

| Corner | Before: aperture (rising, falling), CPU | After: aperture (rising, falling), CPU |
|---|---|---|
| tt | -4.106 ps (-6.732, -1.480), 113.5 s | -4.148 ps (-6.776, -1.520), 47.5 s |
| fast | -4.002 ps (-6.560, -1.445), 124.2 s | -4.111 ps (-6.642, -1.580), 48.4 s |
| slow | -4.444 ps (-7.162, -1.725), 126.2 s | -4.482 ps (-7.200, -1.764), 42.8 s |

The clock deck ahead of it (`clock_delay_ps`, `summer_delay_ps`) keeps its 2 ps breakpoints,
as its 700 ps record costs little (19 s at tt).

Phase 1 is taken to sample the same delay after the falling crossing, as its latch
mirrors phase 0's.

The same vernier run reads the error latch (`err_latch`, at dLev 0 and trim 0, on the
same clock edge as L1 0) and gives its aperture delay the same way
(`block_err_aperture_ps`). Its preamplifier delays the summer output, so the error latch
takes a transition that crosses zero 14 to 17 ps ahead of the buffered crossing, against
about 4 ps for L1. The lane's threshold check reads the summer output at that instant. The
sweep therefore starts 35 ps ahead of the crossing and runs 46 cycles. From `signoff run`
(bench `lane`) in the clean-clone CI of this tree, schematic:

| Corner | `block_err_aperture_ps` (rising, falling) | `block_l1_aperture_ps` (rising, falling) |
|---|---|---|
| tt | -15.99 ps (-19.84, -12.13) | -4.14 ps (-5.92, -2.35) |
| slow | -17.12 ps (-22.20, -12.05) | -4.49 ps (-6.37, -2.62) |
| fast | -14.01 ps (-17.71, -10.31) | -4.09 ps (-5.81, -2.37) |

The error latch's rising and falling flips lie 7 to 10 ps apart, against 3.5 to 3.8 ps
for L1, as a larger offset at the summer would make them.

## Run plan

The transmitter is idle until 200 ps. Its first 40 bits are a preamble for the
channel's memory. The compared window on the streams then starts 2 ns after the
first compared bit reaches the summer output (the summer-to-converter latency is
about 1.2 ns) and holds 65 cycles of the 2 GHz clock, 520 bits. The run stops
0.3 ns after that. The channel's lossless line carries only latency, so the lane
runs it at 1 ns instead of 9.75 ns.

## Integration and CPU

The lane transient runs with gear integration of second order, which carried whole lanes
at tt, slow and fast. One tt deck was also run both ways, by hand, on the same machine at
the same time (budget codes, 2 us power-up, the converter before its follower fix,
`--trapezoidal` run as a copy of the bench's deck):

| Integration | CPU of the whole deck | Time points after the stimulus start (mean step) | Summer eye, width | Errors |
|---|---|---|---|---|
| gear, `maxord=2` | 30.3 min | 27163 (1.42 ps) | 180.4 mV, 0.888 UI | 0 of 520 and 96 |
| trapezoidal | 22.5 min | 20980 (1.84 ps) | 181.0 mV, 0.888 UI | 0 of 520 and 96 |

The two agree within 0.6 mV, and each point costs about the same. Gear takes 30% more
points because its truncation-error estimate keeps the steps shorter around the pacing
sines. Earlier short windows had put gear at 0.67 of the trapezoidal rule's CPU, with
the Newton-started deck.

The trapezoidal rule was then run on whole lanes at slow and fast (`python3 bench/lane.py
lane --corner X --dir <folder> --trapezoidal` on af84938, logic's codes, by hand). Neither
powered up. All four power-up attempts stopped at both corners, the first at 0.585 ns of the
ramp at slow with "timestep too small" in the clk2g converter's follower (`xc2cck.xq2`),
after the device model's temperature function had received NaN. Gear powers up the same
decks, so gear stays in the bench at every corner, and the lane's CPU must come down by
other settings.

### Where the lane transient's CPU goes

We ran short windows of the tt lane deck by hand (logic's codes, the bench's deck with the
divider start, first attempt's power-up, stopped 6 ns after the stimulus start). The
machine was shared, so the Newton iterations are the figure to compare:

| Setting | CPU | Newton iterations | Time points after the stimulus start (mean step) | Summer at L1's instants, change against the bench, mean and largest |
|---|---|---|---|---|
| power-up alone, to the stimulus start | 54.4 s | 3615 | | |
| bench (gear, sines at 31 and 43 GHz) | 272.1 s | 21440 | 4083 (1.47 ps) | |
| sines at 21.7 and 30.1 GHz | 225.9 s | 18062 | 3343 (1.80 ps) | 0.31 mV, 2.07 mV |
| `.option reltol=2e-3` | 245.2 s | 17344 | 3404 (1.76 ps) | 0.31 mV, 1.41 mV |

Matrix load, which is device evaluation, took 82% of the bench row's transient, factoring
11% and solving 4%. A point costs nearly the same in every row, so only fewer points or
fewer iterations a point help, and both cheaper rows get there by longer steps. The
sines at 21.7 and 30.1 GHz did not hold on a whole lane: the tt deck stopped 8.35 ns into
the stimulus, on a falling `clk2g` edge, with the temperature NaN in `xc2cck.xq2` (steps
of 2.5 to 3.3 ps just before). `reltol=2e-3` lengthens the steps as much and was not run
on a whole lane. So the bench keeps the 31 and 43 GHz sines and the default tolerances.
The saved vectors are already only those that the compare reads, and the window before
the compared bits carries the clock start and the channel's latency, which the first
compared bits need.

The power-up is the part that could be cut without touching the stream. A lane that
needed its fourth attempt paid for three stopped attempts (the first stopped at 847 ns
after 44 CPU s) and then for 6 us at 1 ns steps, which took 319.7 CPU s and 18418
iterations alone in the same deck, against 54.4 s and 3615 iterations at the first
attempt's 10 ns steps. With the divider start (`doc/failures/lane-divider-power-up.md`)
the first attempt holds, so a lane that needed the fourth saves about 5 CPU minutes.

The whole tt lane was then run with the divider start and nothing else changed
(`python3 bench/lane.py lane --corner tt --dir <folder>` on this tree, by hand, with other
jobs on the machine). It powered up at its first attempt and gave the clean-clone CI's
figures:

| Figure | Clean-clone CI (fourth attempt) | Divider start (first attempt) |
|---|---|---|
| Codes, clock phase | 4 and 7; +7, -22, -20; 24; -2, -1, -1; 79.27 ps | the same |
| Bit errors, deserialised bits, L1 errors | 0 of 520, 0 of 96, 0 | 0 of 520, 0 of 96, 0 |
| Summer eye at L1's instant | 346.4 mV, 0.888 UI | 346.43 mV, 0.888 UI |
| Error latch at zero threshold, at the trained one | 0, 2 of 107 | 0, 2 of 107 |
| Energy per bit (vcc, vdd current) | 13.99 pJ (83.0, 13.7 mA) | 13.99 pJ (83.0, 13.6 mA) |
| Mean pad voltage | 3.5 mV | 3.54 mV |
| Phase 0 setup and hold, phase 1 setup and hold | 99.6, 24.0, 37.0, 87.4 ps | 99.6, 24.0, 37.0, 87.4 ps |
| Closest stream transition to a `clk2g` edge | 234 ps | 234 ps |
| CPU of the lane transient, a compared bit | 2307 s, 4.44 s | 1889 s, 3.63 s |

Every figure agrees within the rounding of the CI's table. The two runs were on
differently loaded machines, so the CPU ratio (0.82) is only a guide.

## Figures

| Figure | Definition |
|---|---|
| `bit_errors` | errors of the eight streams, read at each falling edge of `clk2g` (the deserialiser's own sampling edge), reassembled in the documented bit order and aligned with PRBS7 at one latency for all eight, plus the disagreements of the two transistor deserialisers' words with the sent bits at one latency for both |
| `bits_compared` | bits of the eight reassembled streams (520 at tt) |
| `deser_bits_compared` | bits of the words of the two transistor deserialisers, read 2 ns after each falling edge of `clk250` from 6 ns into the window |
| `l1_errors` | L1 decisions of both phases against the sent bits, read 0.6 UI after their edges |
| `block_l1_aperture_ps` | L1's aperture delay: the offset of a summer output zero crossing from the buffered I clock crossing at which L1 0 stops taking it, from the aperture bench. L1's sampling instant is the crossing of the buffered I clock (rising for phase 0, falling for phase 1) plus this delay |
| `eye_height_mv` | at the DFE summer output of each phase, the smallest sample of a sent one less the largest sample of a sent zero, taken at L1's sampling instants over the compared bits; the lower of the two phases |
| `eye_width_ui` | the span of offsets around those instants, in 0.5 ps steps, over which that opening stays positive; the lower of the two phases |
| `energy_pj` | mean power of vcc and vdd over the compared bits, divided by 16 Gb/s; the vdd of the two transistor deserialisers counts four times for the eight streams, and the six input-stage copies are left out |
| `pad_mean_abs_mv` | magnitude of the mean differential pad voltage over the last four whole PRBS7 periods of the window |
| `err_zero_threshold_mismatches` | error latch against L1 0 in the first half, on samples whose summer output is more than 10 mV from zero |
| `block_err_aperture_ps` | the error latch's aperture delay, from the same vernier run at dLev 0: the offset of a summer output zero crossing from the buffered I clock's rising crossing at which the error latch stops taking it, averaged over the rising and falling transitions. The error latch's sampling instant is that crossing plus this delay |
| `err_threshold_mismatches` | error latch against the sign of the summer output less the decision point measured at the trained dLev code, the summer read at the error latch's sampling instant, in the second half, from 2 ns after the switch, on samples more than 10 mV from that point |
| `model_eye_error_pct` | the model's `inner_eye_mv` from the `eye` scenario at the lane's codes, less `eye_height_mv`, in magnitude, as a share of `eye_height_mv` |
| `stream_margin_ps` | closest approach of a stream transition to a sampling edge of `clk2g` |
| `lane_cpu_per_bit_s` | CPU seconds of the lane transient over `bits_compared` |

The decision point for `err_threshold_mismatches` is measured, not extrapolated from the
dLev step. The staircase sweeps the summer input over ±0.5 V with dLev at the lane's code
and reads where the error latch's preamplifier output crosses zero, as a summer output
level. A trained threshold can lie above what the summer reaches on its own (about 332 mV
at tt), so the sweep also sets h2 and h3 at full scale against the threshold's sign. Their
pairs see static L2 and L3 outputs in this deck, so they shift s0 by a constant (about
140 mV at tt) and the crossing is still found on a rising summer output. At tt the lift
moves the decision point at code 16 by 0.06 mV (152.55 mV without it, 152.49 mV with it),
and on the committed cells the measured points at codes 31 and 43 (294.6 and 408.4 mV) lie
within 1.3 mV of the dLev step's line (295.4 and 409.7 mV). The dLev step itself
(`block_dlev_lsb_mv`, 9.52 mV at tt) is still measured between codes 0 and 16, and it
turns the budget's dLev into the printed `budget_code_dlev`.

Both eyes have the same definition: at the summer output, the smallest sample of a sent
one less the largest sample of a sent zero at the sampling instants, the lower of the two
phases, with no noise (ngspice's devices are silent in transient, and the model's eye is
taken from its noiseless summer output). The model uses PRBS7 over 65536 UI, the lane the
compared window. If the `eye` scenario cannot run, the bench prints `model eye: not run`
with the reason, and the row stays open.

The measurement code is tested in `tests/test_lanecheck.py`, `tests/test_lane.py` and
`tests/test_lane_steps.py`: a planted slip between the phases and one between the two
deserialisers fail the compare, the sampling phase is checked against a hand-worked
plan, and the aperture vernier reads known apertures from made-up waveforms and refuses
an inverted latch, a garbled record and an aperture outside its sweep.

## Results

Schematic, ngspice 45 with one thread, the logic's codes trained on the model at each
corner, the one-transient start with gear. The figures are those of `signoff run` (bench `lane`) in the clean-clone CI of cab799c, the first with the single-tail CTLEs, the logic's eye-ranked CTLE search, the front-end model decks powered up from zero and the codes loaded at 5 us; the eyes below are the ones that run drew.

| Figure | tt | slow | fast |
|---|---|---|---|
| CTLE codes; taps h1, h2, h3; dLev; trims | 7 and 5; +8, -13, -14; 19; -1, -1, -1 | 6 and 4; +12, -9, -9; 16; 0, 0, 0 | 7 and 7; +3, -13, -11; 24; -1, -1, -2 |
| Clock phase (rising EMF crossing, modulo 125 ps) | 79.36 ps | 84.58 ps | 75.32 ps |
| Bit errors of the eight streams, bits compared | 0 of 520 | 0 of 520 | 0 of 520 |
| Deserialised bits, errors | 0 of 96 | 0 of 96 | 0 of 96 |
| Summer eye at L1's sampling instant | 295.8 mV, 0.896 UI | 239.2 mV, 0.872 UI | 345.2 mV, 0.896 UI |
| Model's inner eye, error (row: at most 20%) | 334.4 mV, 13.1% | 261.8 mV, 9.5% | 376.9 mV, 9.2% |
| Error latch against L1 0 at zero threshold | 0 disagreements | 0 disagreements | 0 disagreements |
| Error latch against the decision point at the trained dLev, at its own instant (row: 0) | 3 of 116 | 5 of 110 | 3 of 108 |
| Phase-1 setup of the first demultiplexer stage (`phase1_setup_ps`) | 36.6 ps | 38.0 ps | 35.5 ps |
| Energy per bit (vcc, vdd current) | 13.13 pJ (76.8 mA, 15.1 mA) | 12.08 pJ (74.9 mA, 13.6 mA) | 14.24 pJ (79.1 mA, 16.0 mA) |
| Mean pad voltage (row: under 5 mV) | 3.5 mV | 3.7 mV | 3.4 mV |
| CPU of the lane transient, a compared bit | 1417 s, 2.73 s | 1474 s, 2.83 s | 1801 s, 3.46 s |
| Power-up attempts of the lane deck | second | first | first |

Every lane carried every bit: the eight streams in the designed order at one latency, and
the two transistor deserialisers' words. The phase-1 streams reach their first
demultiplexer stage one UI later against the 4 GHz clock than phase 0's, so phase 1 has
the shorter setup, 35 to 38 ps, and phase 0 the shorter hold. A phase-1
capture one UI late would show as a setup near zero and as errors of the fixed-order
compare.

The error latch's threshold check misses at every corner, by 3, 5 and 3 samples (`doc/failures/err_latch-threshold-memory.md`). The error-decision bench, with its codes set from each corner's own levels, finds the clocked error latch deciding 12 to 21 mV under its DC threshold at 105 C (the failure note on the error latch's decision point when hot).

In this run the lane deck powered up at its first attempt at slow and fast, and at its second at tt, where the first attempt (1 ns ramp) ended with "tran simulation(s) aborted". The front-end decks of the bench (`front_end`, `front_end_strong`) needed their second attempt at slow, in the lane bench and in the model bench alike, because the 20 ns ramp that block decks now try first did not finish there. Every other block deck powered up at its first attempt. The fast deck's earlier stop, 217 ns into the power-up in the `clk2g` converter's CMOS stages, is decided by the 120 uA divider start (`doc/failures/lane-fast-power-up.md`), and the block decks' retries by the codes loaded at 5 us and the latch start currents (section Power-up and lane transient above).

The lane transient's CPU a compared bit, 2.73, 2.83 and 3.46 s, is over 2.5 s at every corner. The clean-clone CI of 24dd733 read 3.21, 3.02 and 3.83 s, that of e804c29 1.96, 1.95 and 2.72 s and that of b9e89f4 3.21, 3.11 and 4.25 s on nearly the same tree, so CPU seconds from different runs differ by more than the changes here. Within this run fast costs 1.27 times tt.

Two lanes were run by hand at fast on the way, each on a branch before the merge (`signoff sim signoff/lane.toml lane --corner fast`, schematic). On the bench with the late code load and the earlier logic, the codes were CTLE 2 and 4, taps +3, -10, -4, dLev 21: every deck powered up at its first attempt, with 0 errors in 520 and 96 bits, a summer eye of 285.5 mV and 0.928 UI, 14.21 pJ a bit and 3 of 102 error-latch misses. On the logic's eye-ranked CTLE search with the earlier CTLEs, the codes were CTLE 7 and 7, taps +1, -18, -17, dLev 31: 0 errors in 520 and 96 bits, a summer eye of 430.6 mV and 0.776 UI, the model within 3.6%, 14.26 pJ a bit and 4 of 112 error-latch misses. A lane at slow on the single-tail CTLEs with the eye-ranked search, before the bench's late code load, trained on CTLE 6 and 7 and read 242.0 mV and 0.864 UI with no error and 5 error-latch misses.

![Summer eye at tt](plots/eye_tt.png)
![Summer eye at slow](plots/eye_slow.png)
![Summer eye at fast](plots/eye_fast.png)

## Sign of h1

At tt the logic trains h1 to +10 or +11 and the budget asks for -3. The budget's code is the
wrong one for the lane, but no sign convention differs along the way. The budget takes
its cursors at the CTLE output, ahead of the summer, while the taps act at the summer
output, after the summer's slow settling (half its swing in 16 ps and 79% in 40 ps, as
"Model parameters and the model bench" gives it under "Agreement with the transistor
lane"). That settling carries part of every bit into the next, a positive first
post-cursor that the budget never sees. The model's pulse rows are convolved with the
summer's measured step, so the logic trained on the model does see it.

The conventions, by reading:

| Place | A positive code |
|---|---|
| budget LMS (`budget/sslms.py`) | subtracts code × LSB × d(k-i) from the summer |
| model (`rxm_dfe`) | subtracts code × LSB × level(d(k-i)) from the summer output |
| logic (`rx_sslms`) | rises when sign(e) × d(k-i) votes plus, so a positive residual cursor raises it |
| code words (`to_code` in `rx_logic`, the model's `code_value`, the bench's `encode`) | bit 6 clear; bit 6 set means negative, bits 0 to 5 the magnitude |
| `idac` into `dfe_core` | steers the current to `outp`, the straight pair's tail, which pulls `s0p` down while the previous decision is a one; `summer_figures` measures all three tap steps positive |

The runs, schematic and by hand, at tt unless stated:

| Run | Result |
|---|---|
| model bench (`python3 bench/lane.py model --corner tt`) | logic: CTLE 2 and 4, taps +11, -7, -7, dLev 19, trims -2, -1, -1; budget: CTLE 2 and 3, taps -3, -8, -3, dLev 24 |
| cursors at the budget's pair (2, 3), at the summer input | budget, CTLE output: h0 171.1 mV, h1 -4.8 mV; model row, through the summer's step: h0 135.3 mV, h1 +23.6 mV (+11.8 codes), h2 -6.3 mV, h3 -4.1 mV |
| the same at the logic's pair (2, 4) | model row: h1 +21.4 mV (+10.7 codes) |
| lane bench's steps up to the lane deck | logic: CTLE 2 and 4, taps +10, -9, -7, dLev 18, because the lane bench gives the model the clock deck's summer delay (18.9 ps) in place of the step's own (16.8 ps); at slow CTLE 7 and 3, taps +20, -17, -23, dLev 21, against the budget's 2 and 4, 0, -10, -5, 20 |
| model `eye` scenario on the model bench's parameters, inner eye | logic's codes 316.1 mV; with h1 at -11, 211.9 mV; with h1 at 0, 269.9 mV; budget's codes 228.3 mV; budget's codes with h1 at +12, 301.0 mV |
| the clock deck of the aperture bench, driven with the recorded CTLE2 output of the model bench's `front_end` run at (2, 3), the clock placed with the measured aperture, phase-0 h2 -8 and h3 -3, phase-1 taps at zero, 59 phase-0 samples (a script kept outside the bench) | h1 -3: 206.2 mV at L1's sampling instant, 208.2 mV at the crossing; h1 +12: 254.3 mV at L1's instant, 229.8 mV at the crossing; no wrong L1 decision in either (209 CPU s each) |

The transistors agree with the model: at the budget's own CTLE codes, h1 at +12 opens the
summer eye by 48 mV over the budget's -3. With the large positive h1 the eye also falls
by 24 mV in the 4 ps from L1's instant to the crossing, where with h1 at -3 it does not
move, because the first tap's current starts to follow the other phase's next decision
near the crossing. A rerun at h1 +12 that recorded d1 shows it: L1 1 opens on the rising
edge, and wherever its next decision differs, its output crosses zero 6.5 to 7.3 ps
after the crossing. The same rerun read the summer eye at other instants with the clock
held (268.4 mV 8 ps before the crossing, 243.2 mV 2 ps before, 213.9 mV 2 ps after).
Moving the clock would move the h1 update with it, so this does not yet name a better
phase, and the phase is not swept.

An earlier by-hand lane with the logic's codes (taps +10, -9, -7) read -21.7 mV at the
crossing while every L1 decision was right. That eye was read after L1 had decided,
where the trial above shows the first tap already moving the summer output. Read at L1's
instant, the lanes above on the logic's codes open 270 to 346 mV.

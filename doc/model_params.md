# Model parameters and the model bench

The real-number model (doc/model.md) knows nothing of its own about the circuits. Every
figure it uses comes from block benches run by `bench/lane.py` at the corner being
signed off, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and is written into
`model_params.txt` in that run's folder. The file is made again in every run and read by
that run alone, so a model result always belongs to the transistors of the same corner.
The code is in `bench/model_params.py`; both command benches use it, `model` for training
and the ramp, `lane` for the codes of the transistor lane and the eye comparison.

## Where each parameter comes from

All voltages are referred to the DFE summer input. A step measured at the summer output
is divided by the summer gain of the same run.

| Parameter | Bench step | How |
|---|---|---|
| `pulse`, `pulse_slope` | `ctle_ac`, `budget`, `summer_step` | the budget's pulse of channel and CTLE for all 64 code pairs (FFT of the channel model times the transistor CTLE's AC response), convolved with the summer's step response, read every UI from 3 UI before to 96 UI after one common sampling instant; the slope is the time derivative of the same pulse |
| `ctle_gain`, `ctle_limit` | `front_end`, `front_end_strong` | g and L of x = L tanh(g y / L), fitted between the CTLE2 output of PRBS7 transients through the channel at the chosen pair, at the transmitter's swing and at twice it, and the same pair's pulse response y, at the sampling instants |
| `summer_gain` | `summer_base` | slope of the static summer sweep within ±20 mV (the lane's own figure) |
| `summer_curve`, `summer_span` | `summer_curve` | the static summer sweep over ±0.5 V, 101 levels, less its output at zero input |
| `tap_lsb` 1 to 3 | `summer_tap1` to `summer_tap3` | shift of the summer output at 50 mV in for code 32 (the lane's own figures) |
| `dlev_lsb` | `summer_span`, `threshold_16` | move of the error latch's decision point from code 0 to code 16 |
| `tap_tc`, `tap_vc` 1 to 3 | `drift_*` | each tap's step at the summer output for code 32 at 50 mV in, at -40 and 105 C and with both supplies 5% down |
| `dlev_tc`, `dlev_vc` | `drift_*` | move of the error latch's decision point from dLev 0 to 16 at the summer output, at the same temperatures and supply |
| `trim_lsb` 0, 1 | `drift_corner` | shift of each summer output for trim code 32 at 50 mV in |
| `trim_lsb` 2 | `error_trim` | move of the error latch's decision point for trime 32 from its point at code 0 |
| `offset` 0, 1 | `drift_corner` | summer output midway between ±20 mV in, so the schematic's own offset |
| `offset` 2 | `drift_corner`, `summer_span` | the summer's offset less the error latch's decision point at dLev 0 |
| `offset_tc` | `drift_cold`, `drift_hot` | the same offsets at -40 and 105 C |
| `gain_tc`, `gain_vc` | `drift_*` | summer gain at -40 and 105 C, and with both supplies 5% down |
| `corner_vcc` | the corner | vcc of the corner, from which the ramp takes its 5% |
| `trim_tc` | `drift_*` | trim step of L1 0 at -40 and 105 C |
| `pulse_tc`, `pulse_vc` | `pulse_cold`, `pulse_hot`, `pulse_supply` | main cursor of the chosen pair from one-pair AC runs of the CTLE at the same temperatures and supplies |
| `noise_v` | `ctle_ac` | `.noise` of pads, termination and both CTLE stages at the chosen pair, integrated from 10 MHz to 40 GHz at the summer input, the budget's own noise figure |
| `pulse_cold`, `pulse_hot` and their slopes | `summer_step_cold`, `summer_step_hot` | the corner's CTLE pulses convolved with the summer's step response at -40 and 105 C, read at the corner's instant |
| `ctle_gain_cold`, `ctle_limit_cold`, `ctle_gain_hot`, `ctle_limit_hot` | `front_end_cold`, `front_end_strong_cold`, `front_end_hot`, `front_end_strong_hot` | as `ctle_gain` and `ctle_limit`, at -40 and 105 C against the pair's pulse from `pulse_cold` and `pulse_hot` |
| `summer_tail`, `summer_tail_s` | `summer_step` | one exponential fitted to the summer's step from 400 ps to 50 ns after it: its share of the whole swing and its time constant |
| `h1_share` | `summer_step` | mean settled share of the h1 step of summer 0 at L1 0's clock crossing, over the changes of L1 1's decision in a short clocked loop |
| `jitter_s` | `clock_noise`, `summer_step` | the clock buffer's output noise at its balanced point over the slope of its crossings, see below |
| `phase1_delay_s` | `summer_step` | the buffered clock's falling crossings less one UI after its rising ones |

The sampling instant is that of the budget's chosen pair: its pulse peak plus the budget's
offset from the peak. Every other pair is read at that same instant, because the lane's
clock phase is set there once and does not follow the CTLE code. A pair whose peak lies
later therefore shows a smaller main cursor and a pre-cursor, as it would on the lane.

The summer's settling enters the pulse rows, not the summer. `summer_step` powers up the
DFE core with the taps at zero and steps its input from -20 to +20 mV in 1 ps. The output,
normalised to its settled swing and differentiated on the budget's 1 ps grid, is the
kernel that every pulse row is convolved with, and the rows are read that step's delay to
half swing after the budget's sampling instant, where the lane's clock samples the summer
output. A step that has not settled within 2% over the last fifth of its 400 ps record
stops the bench.

The same deck goes on to two more measurements, so that they share its power-up. The
clock comes through `clk_buffer` from the lane's bench clock, held high for the step (L1 1
transparent, as in the static decks). The input stays at +20 mV for 50 ns while the record
goes on at a 100 ps pace, and the main pair's self-heating shows as a slow rise of the
output after the electrical settling, a single exponential of about 12 ns that adds about
4% to the swing. The fit starts 400 ps after the step and raises when the tail is under
0.1% of the swing or the record is shorter than three time constants.

Then h1 of summer 0 is set to code 32 (summer 1 has no taps), and 2 ns later the clock
starts and the input carries 48 bits of ±50 mV: six ones, six zeros and PRBS7. L1 1 decides the even bits on the falling crossings of the buffered clock and
steers h1 into summer 0, so s0 - s1 is the h1 share there. It is read at the next rising
crossing, where L1 0 takes the following bit, and compared with its settled levels after
the runs of ones and zeros. `h1_share` is the mean over L1 1's changes of decision; the
bench prints the lowest and highest as well. A wrong decision of L1 1 stops the bench.
The input is three times the h1 loop bench's marginal one, so L1 regenerates about as fast
as on a lane eye, and the share is read at the clock crossing, without L1's aperture.

`front_end` runs the pads, both CTLE stages at the chosen pair and the channel (line at
1 ns, as in the lane) with the bench transmitter's PRBS7, and reads the CTLE2 output at the
budget's sampling instants over the second of three PRBS7 periods. The bias is ideal, as in
the AC deck. The deck powers up from zero like the lane and the block decks (6 us with the
transmitter idle, then the stimulus, paced by the lane's two sines at 31 and 43 GHz), because
Newton from zero met the HBT temperature limiter's NaN and failed dynamic gmin stepping
before true gmin stepping recovered (failure note "Model parameters: the front-end decks
started by Newton"). `front_end_strong` is the same run at
twice the transmitter's swing. At the lane's own swing the front end hardly bends, but its
samples differ from the pulse response by a gain that is the same for small and large
samples (0.987 at tt, 1.020 at slow and 0.950 at fast, fitted by hand on that run alone), which a
tanh alone can only mimic with a limit far too low (459 mV at fast). So both runs are
fitted together, and the gain comes out of the first and the limit out of the second. The
fit raises when the samples do not follow the pulse (correlation under 0.9) or the gain
reaches the end of its search (0.5 to 2). Where even the strong run does not bend, the
limit is set 20 times above its largest sample, where the tanh departs from a straight
line by under 0.1%. Each run costs 32 to 46 s of CPU at tt, against 15 to 22 s when
Newton started it. The pacing puts about 9,900 time points into the stimulus where the
Newton-started run, limited to 5 ps steps, took 6,800, and its samples lie within 1.1 mV
of a run with breakpoints every 2.5 ps, against 2.2 mV for the Newton-started one. The
gain and limit moved by at most 0.3% and 4.2% with the change (the failure note has the
table).

The drift runs are one staircase deck each (`drift_corner`, `drift_cold`, `drift_hot`,
`drift_supply`): the DFE core and the error latch with the bias block and every DAC,
powered up from zero like the lane's other block decks, then levels of 2 ns. The first
seven are -20 mV, +20 mV, +50 mV, and +50 mV with tap1, both trims, tap2 and tap3 in turn
at 32. Two short windows follow in which dLev is 0 and then 16 and the input steps through
the error latch's decision point, as the corner's threshold sweeps found it (9 levels
within ±10 mV of the code-0 point, 13 levels from 0.75 to 1.35 times the code-16 point,
each window opened by one extra level while the DAC settles). The decision point is the
summer output where the preamplifier output crosses zero, so the dLev step comes out at
the summer output at every temperature and supply. A cold or hot run changes only
`.temp`, and the supply run lowers vcc and vdd together by 5% at the corner's
temperature, because the ramp lowers both. Relative slopes are (x(105 C) - x(-40 C)) /
145 K / x(corner) and (x(5% down) - x(corner)) / (-0.05 vcc) / x(corner), so `gain_vc`,
`tap_vc`, `dlev_vc` and `pulse_vc` are per volt of vcc with vdd moving along. The ramp
takes its supply drop from the same 5% of the corner's own vcc (0.119 V at slow, 0.125 V
at tt, 0.131 V at fast).

Each tap and the dLev threshold have slopes of their own at the summer output, because a
DAC current times the summer load follows neither the main pair's gain nor the other
DACs. The model used to scale every step with the summer gain.

## Settling and the front end's limit across the ramp

The summer's settling and the CTLE pair's large-signal behaviour do not scale with one
factor, so they are measured again at -40 and 105 C, except at the end of the ramp that
is the corner's own temperature. `summer_step_cold` and `summer_step_hot` are the
`summer_step` deck with `.temp` changed, stopped at the end of its 400 ps step record.
Their step responses are turned into kernels and convolved with the corner's CTLE pulses
exactly as at the corner, and the rows are read at the corner's sampling instant, because
the lane's clock phase is set once. A summer that is slower hot therefore shows as a
smaller main cursor. The clock path's own delay change with temperature is not in the
model.

`front_end_cold` and `front_end_strong_cold` (and the hot pair) are the front-end runs
with `.temp` changed, fitted against the chosen pair's pulse from `pulse_cold` or
`pulse_hot`, the AC run at the same temperature, so their gain and limit are those of
the front end at that temperature. Like the corner's runs they power up from zero, so
they need no seed. The AC runs `pulse_cold`, `pulse_hot` and `pulse_supply` still start
Newton from the node voltages of the corner's AC deck, because a small-signal analysis
needs an operating point. At 105 C and tt that Newton meets the temperature limiter's NaN
and fails dynamic gmin stepping before true gmin stepping converges, and Newton from the
node voltages at the end of a power-up of the same deck at 105 C failed outright.

The lane bench, which never runs the ramp, runs none of these six decks. Its parameter
file repeats the corner's rows, gain and limit for both ends and says so in its header.

## Noise and jitter

`noise_v` is the rms noise at the summer input of the front end alone: pads, ESD, the 100
ohm termination, the 50 ohm source of the line and both CTLE stages at the chosen code pair.
It is read from the noise analysis of the bench's CTLE AC run, which also feeds the budget.
That deck loads CTLE2 with the DFE core, but the noise is read at the summer input, so the
summer's own noise, and that of the latches, is missing from the model's margin. The CTLE's
degenerated pairs and the termination are expected to dominate, but this is not shown by a
run.

`jitter_s` is the random jitter of the clock buffer that drives the first latches. The
bench clocks are ideal pulse sources and ngspice's devices are silent in transient, so it
comes from a noise analysis instead. `clock_noise` is the DFE deck with the clock through
`clk_buffer` from 50 ohm sources, both inputs held at the clock's common mode, which is the
buffer's state at a crossing. Newton does not find this deck's operating point from zero,
and a transient operating point (`optran`) from zero stopped at fast, so the deck first
powers up like the other block decks (`clock_noise_power_up`) and its node voltages at the
end seed Newton for the noise run. At slow Newton fails from that seed as well, and the
bench then takes a transient operating point of 6 us from the seed, which holds there but
costs about 26 CPU s instead of 1. The differential
noise at the buffer output is integrated from 10 MHz to 40 GHz, and the source resistors
are noiseless, because the reference is not ours. The slope of the crossings comes from
the h1 loop of `summer_step`, the same buffer under the same load, as the mean over its
rising and falling crossings of the slope across ±1 ps. The jitter is their ratio. The
8 GHz reference's own jitter, the first latches' clock pairs and the L2, L3 and
subsampler clock loads of the lane are left out.

The same loop gives `phase1_delay_s`, a deterministic term. Phase 1 samples on the
falling crossing of the buffered clock and phase 0 on the rising one, and the clock's
high time is not exactly one UI. The model adds `phase1_delay_s` times the pulse slope to
every phase-1 sample ahead of the CTLE limit, so the eye and the margin both see it.

## The model bench

`signoff run` calls `python3 bench/lane.py model` once a corner as the command bench
`model`. By hand, `make model-bench CORNER=tt` runs the same bench in
`build/model_params/tt`. It runs the IP check, the CTLE AC run, the summer
sweeps and the budget, then the steps above. It writes `model_params.txt` and runs the model executable
(`make model-build`) twice with seed 1: `train` and `ramp`. A missing executable, a
scenario that exits non-zero or a figure that the model does not print stops the bench.

| Printed | Meaning |
|---|---|
| `training_us`, `prbs31_errors`, `prbs31_bits` | from the `train` scenario (rows `training_time`, `prbs31_errors`, `prbs31_bits`) |
| `tracking_margin_pct`, `trained_margin_mv`, `worst_margin_mv` | from the `ramp` scenario (row `tracking_margin`) |
| `noise_mv`, `jitter_ps` | the noise and jitter in the parameter file |
| `train_inner_eye_mv`, `train_margin_mv`, `train_sigma_mv` | the trained eye and its margin at an estimated 1e-12 |
| `code_*`, `budget_code_*` | codes at the end of training, and the budget's own LMS codes in DAC steps beside them |
| `model_train_ui_per_s`, `model_ramp_ui_per_s` | the model's speed in UI a second of CPU |
| `param_*` | main parameters, for reading the log, among them the summer delay, main cursor and front-end gain and limit at both ends of the ramp (`param_summer_delay_cold_ps` and so on), each step's slopes, and the clock's noise, edge slope and phase-1 delay |
| `budget_rules_met`, `budget_pairs_meeting_rules` | 1 when the budget found a CTLE pair that meets all of its rules, and how many did; each rule that the chosen pair breaks is printed on a line of its own |
| `cpu_*_s` | CPU seconds of each step |

The budget's pair only fixes the sampling instant and the pair at which the front end is
measured, because the logic searches the CTLE codes on the model itself. So the bench goes
on where no pair meets the budget's rules, with the pair of the best score, and trains and
reports its margins. On the specification's channel it then exits with the budget's error,
after its figures, because the lane bench stops at the same point and the lane has no
codes. By hand the bench also runs on another channel of the channel generator, for
example `python3 bench/lane.py model --corner tt --dir build/model_tt_loss20 --channel
loss_20db`. The variants are listed in `VARIANTS` of `channel/make_channel.py`.

| Channel | Change from the specification's |
|---|---|
| `loss_20db` | skin and dielectric loss scaled to 20.0 dB at 8 GHz with the pads, 4 dB past the specification |
| `package_step` | the receive end's line in two sections, the last 100 ps at 42.5 ohm, scaled to 16.0 dB at 8 GHz |

On such a channel the bench writes the channel's netlist into its run folder, the budget
and the pulse rows use its S-parameters, and a run that breaks the budget's rules exits
normally with `budget_rules_met = 0`. Sign-off and the lane bench always use the
specification's channel.

## Results

### With the eye-ranked CTLE search

`make model-bench CORNER=X` ran the bench by hand at each corner on the logic whose CTLE
search ranks the pairs by a probe walked down to a low quantile of the ones (page
"Receiver logic", section "CTLE search"); schematic parameters, seed 1. The parameter
part of the bench does not involve the logic, and at tt, where the bench was also run
before the change, it wrote the same file. The figures in parentheses are the old
logic's model on this run's files (by hand). Every row is met at every corner, and the
85% stretch row is now met at tt and slow.

| Figure | tt | slow | fast |
|---|---|---|---|
| Training from reset to the end of the first clean PRBS31 window | 143.07 us | 142.80 us | 143.26 us |
| PRBS31 errors and bits after training | 0 in 1,000,320 | 0 in 1,000,320 | 0 in 1,000,320 |
| Tracking margin through the ramp (row: at least 70%, stretch 85%) | 86.21% (75.07% before) | 86.65% (74.01%) | 83.70% (72.05%) |
| Trained and worst margin at an estimated 1e-12 | 322.9, 278.4 mV (289.0, 217.0) | 219.2, 189.9 mV (273.4, 202.3) | 355.7, 297.8 mV (228.0, 164.2) |
| Codes of the ramp's training at -40 C (CTLE; h1, h2, h3; dLev) | 7, 7; 6, -21, -22; 32 | 7, 4; 18, -15, -22; 30 | 7, 5; 2, -19, -20; 31 |
| Inner eye of the `train` scenario at the corner's temperature | 327.1 mV (274.2) | 249.3 mV (268.1) | 377.8 mV (250.0) |

The search now lands on the high boost codes, and the tracking margins no longer rest on
a near tie between pairs (see "Before them" below). At slow it ranks less well. There the
ramp's training at -40 C chose CTLE 7 and 4, whose PRBS7 eye at the candidate's own codes
was 399 mV against 339 mV for CTLE 2 and 4, but whose inner eye over the PRBS31 window
after DFE_ADAPT was 241 mV, so the trained and worst margins fell below the old search's
on CTLE 2 and 4. The probe sees about one usable one in 16, and the rare patterns that
set the inner eye over 1e6 bits lie further below that on the high boost pairs. Over
seeds 1 to 8 at -40 and 25 C on this run's slow file, 9 of 16 trainings ended under
260 mV of inner eye (lowest 235.9 mV, mean 266.3 mV) against 3 of 16 (lowest 107.8 mV,
mean 266.1 mV) before, and none of 16 at tt or fast (lowest 314.9 and 368.0 mV, against
2 and 5 of 16 before).
### With the front-end decks powered up

`python3 bench/lane.py model --corner tt --dir build/model_tt` ran the bench by hand on
this tree (schematic parameters, seed 1), beside the same command on the tree before
(`build/base_tt`). Only the six front-end entries moved (gain 0.9965 to 0.9986 and limit
952.9 to 939.0 mV at 25 C, 1.0010 to 1.0038 and 1011.3 to 987.0 mV at -40 C, 0.9907 to
0.9922 and 931.0 to 927.5 mV at 105 C). Every other entry agreed within 1e-3 of its value,
the pulse slopes being the largest change. The training still took 144.09 us with no
PRBS31 error in 1,000,320 bits, but it ended on CTLE 1 and 4 with an inner eye of 193.3 mV
where it had ended on 2 and 6 with 274.2 mV, and the ramp read 74.63% (trained 274.81 mV,
worst 205.10 mV) against 75.07% (288.99, 216.95 mV). The new parameter file with the six
old entries put back gave the old run's figures exactly, so the move is the CTLE search's
tie between pairs (third review, U7) and not a change of the bench. The whole bench took
501 CPU s against 351 s before.

The same command at slow and fast (`build/model_slow`, `build/model_fast`) ran through with
no second attempt of a front-end deck. These two corners were not run on the tree before
in the same session, so only their own figures are given.

| Figure | tt | slow | fast |
|---|---|---|---|
| Front end's gain and limit at the corner | 0.9986, 939.0 mV | 1.036, 864.8 mV | 0.9611, 960.2 mV |
| Training, PRBS31 errors after it | 144.09 us, 0 in 1,000,320 | 143.83 us, 0 in 1,000,320 | 144.28 us, 0 in 1,000,320 |
| CTLE codes found in training, trained inner eye | 1 and 4, 193.3 mV | 3 and 5, 253.7 mV | 3 and 0, 292.0 mV |
| Tracking margin through the ramp (row: at least 70%) | 74.63% | 72.60% | 75.93% |
| Trained and worst margin of the ramp | 274.8, 205.1 mV | 246.7, 179.1 mV | 270.0, 205.0 mV |
| CPU of the whole bench (user) | 501 s | 634 s | 356 s |

### With the measured temperature, supply and jitter terms

`python3 bench/lane.py model --corner X --dir build/model_params/X` ran the bench by hand
at each corner on this tree (schematic parameters, seed 1). The training time, PRBS31
and tracking rows are met at every corner, and the 85% stretch row is missed. The slow
run took 538 s of user CPU, of which 117 s were `ctle_ac`, on a loaded machine.

| Figure | tt | slow | fast |
|---|---|---|---|
| Training from reset to the end of the first clean PRBS31 window | 127.05 us | 127.05 us | 127.24 us |
| PRBS31 errors and bits after training | 0 in 1,000,320 | 0 in 1,000,320 | 0 in 1,000,320 |
| Tracking margin through the ramp (row: at least 70%) | 75.32% | 74.35% | 73.40% |
| Trained and worst margin at an estimated 1e-12 | 271.7, 204.7 mV | 260.1, 193.4 mV | 316.4, 232.3 mV |
| Codes of the ramp's training at -40 C (CTLE; h1, h2, h3; dLev) | 2, 4; 13, -9, -7; 20 | 2, 3; 18, -8, -7; 18 | 3, 4; 6, -13, -13; 23 |
| Jitter: clock noise over edge slope | 0.0190 ps (1.008 mV, 53.1 mV/ps) | 0.0230 ps (1.025 mV, 44.6 mV/ps) | 0.0148 ps (0.950 mV, 64.0 mV/ps) |
| Phase 1's delay | 0.67 ps | 0.59 ps | 0.77 ps |
| Summer delay to half swing at -40 C, corner, 105 C | 16.59, 16.72, 16.96 ps | 19.25, 19.69 ps (corner) | 14.14 (corner), 14.42 ps |
| Main cursor at the summer input, same | 139.6, 139.4, 138.9 mV | 131.0, 130.2 mV (corner) | 143.1 (corner), 142.4 mV |
| Front end's gain against its pulse, same | 1.007, 1.001, 0.996 | 1.053, 1.032 (corner) | 0.959 (corner), 0.957 |
| Front end's limit, same | 964, 917, 877 mV | 922, 921 mV (corner) | 1025 (corner), 819 mV |
| Relative slopes of h1, h2, h3 and dLev, 1/K | -2.6e-4, 3.8e-4, 1.5e-4, 3.0e-4 | -3.9e-4, 3.9e-4, 3.6e-4, 3.2e-4 | -2.5e-4, 2.0e-4, 1.1e-4, 2.9e-4 |
| The same against vcc, 1/V | 0.134, 0.180, -0.003, 0.108 | 0.115, 0.060, 0.046, 0.156 | 0.103, 0.082, -0.032, 0.062 |
| Summer gain's slopes, 1/K and 1/V | -6.2e-4, 0.0105 | -5.4e-4, 0.0124 | -7.3e-4, 0.0097 |
| CPU of the whole bench (user, by `time`) | 260 s | 538 s | 263 s |

The taps and dLev no longer follow the summer gain. Their steps at the summer output move
by -3 to +4e-4 a kelvin where the gain falls by 6 to 7e-4, and h1, h2 and dLev
lose about 10 to 18% a volt of vcc where the gain loses 1%. The front end's limit falls by
about 9% from -40 to 105 C at tt and by 20% at fast, and hardly at all at slow, while its
gain and the summer's settling move little (the summer takes 0.3 to 0.4 ps longer to half
swing at 105 C than at -40 C).
The clock buffer's random jitter is about 0.02 ps, so the jitter term of the margin's
sigma is now negligible next to the front end's noise. The deterministic phase-1 delay of
0.7 ps is larger than the stated 0.5 ps rms used before, but it costs each phase-1 sample
only its own slope times 0.7 ps.

Each term is tie-breaking for the ramp. At tt, this run's parameter file with its
tap and dLev slopes replaced by the gain's slopes made the ramp's training land on CTLE 0
and 4 again (third review, U7) and the tracking margin fall to 67.97%; with the stated
0.5 ps jitter and no phase-1 delay instead, 69.01% on the same codes; with the rows at
both ends equal to the corner's, 74.99% on CTLE 3 and 4; with the front end's gain and
limit equal to the corner's, 75.58% on CTLE 2 and 4. So the row at tt rested on which
pair the CTLE search picked (failure note "CTLE search: the probe's score does not rank
the pairs by their eye"), until the search was changed (above).

| Added step | CPU at tt | CPU at slow | CPU at fast |
|---|---|---|---|
| `summer_step_cold`, `summer_step_hot` | 5.1, 5.1 s | 5.5 s, corner | corner, 4.7 s |
| `front_end_seed_*`, `front_end_*`, `front_end_strong_*` (cold, then hot) | 1.1, 9.9, 10.5 s; 0.8, 11.8, 12.4 s | 1.1, 12.2, 12.5 s; corner | corner; 0.9, 12.2, 12.2 s |
| `clock_noise_power_up`, `clock_noise` | 4.1, 0.8 s | 4.1, 31.0 s (the transient operating point) | 3.5, 0.8 s |
| longer drift staircases (four decks) | 20.5 s against 14.2 s before | 24.3 s | 21.2 s |
| model ramp | 27.6 s against 24.7 s before | 30.5 s | 27.5 s |
| sum of the additions | about 70 s | about 80 s | about 45 s |

The whole bench took 260 s of user CPU at tt against 217 s in a run of the bench before
these changes on the same day, a smaller difference than the sum because the machine's load
changed between the runs. The lane bench runs the drift staircases and the clock noise
but none of the six temperature decks, so it gains about 12 s a corner.

### Before them

`signoff run` in the clean-clone CI of the tree before these terms ran the model bench at
each corner (bench `model`, schematic parameters, seed 1). All four rows are met at every corner; the
85% stretch row is missed. Before the tail, the h1 share and the front end's gain, and with
the block decks started 2 us after the power-up, the tracking margins were 75.68%, 79.7%
and 75.06%.

At tt the ramp's training ended on CTLE codes 3 and 0 with a trained margin of 86.9 mV,
where the clean-clone CI before the error latch's tail change and the cheaper block benches
ended on 2 and 5 with 293.7 mV. The two runs' parameters agree within 0.6%, except the error
trim's LSB (1.038 and 1.070 mV) and the supply slope of the gain (0.0102 and 0.0105), and the trained eye of the training scenario is close in both (264.0 and 270.1 mV),
so the ramp's code search sits near a tie between two outcomes (third review, U7). The row
holds at 75.58%.

| Figure | tt | slow | fast |
|---|---|---|---|
| Training from reset to the end of the first clean PRBS31 window | 127.05 us | 127.05 us | 127.24 us |
| PRBS31 errors and bits after training | 0 in 1,000,320 | 0 in 1,000,320 | 0 in 1,000,320 |
| Tracking margin through the ramp (row: at least 70%, stretch 85%) | 71.81% | 74.71% | 73.28% |
| Trained and worst margin at an estimated 1e-12 | 296.3, 212.8 mV | 261.7, 195.5 mV | 316.1, 231.7 mV |
| Codes found (CTLE; h1, h2, h3; dLev; trims) | 3, 0; 14, -8, -11; 17; -2, -1, -1 | 2, 4; 14, -7, -8; 14; -1, -1, -1 | 2, 4; 7, -6, -4; 20; -2, -2, -2 |
| Main cursor at the summer input | 139.4 mV | 130.2 mV | 143.1 mV |
| Front end's gain against its pulse response, its limit | 1.001, 917 mV | 1.032, 921 mV | 0.959, 1025 mV |
| Summer step delay to half swing | 16.7 ps | 19.7 ps | 14.1 ps |
| Summer tail: share of the step, time constant | 4.71%, 11.9 ns | 3.68%, 11.7 ns | 5.95%, 12.1 ns |
| h1 share at the receiving clock crossing: mean, lowest, highest | 0.972, 0.961, 0.990 | 0.946, 0.930, 0.972 | 0.996, 0.985, 1.000 |
| CPU of `summer_step` (step, tail and h1 loop in one deck) | 121 s | 119 s | 134 s |
| CPU of `front_end` and `front_end_strong` | 13.3, 13.7 s | 12.9, 11.9 s | 14.1, 14.4 s |
| Noise (front end) and jitter used | 1.16 mV, 0.5 ps rms | 1.18 mV, 0.5 ps | 1.13 mV, 0.5 ps |
| Model speed over the ramp | 6.5 million UI a second | 6.5 million | 6.6 million |
| CPU of the whole bench | 366 s | 405 s | 482 s |

The codes differ from the lane bench's at the same corner, because the lane bench gives
the model the summer delay of its own clock deck (18.9 ps at tt), where the model bench
uses its step's (16.8 ps).

The step deck alone took about 14 s of CPU at tt before it gained the tail and the loop,
so with the second front-end run the bench takes about 120 to 135 s more CPU a corner,
and the lane bench the same. The summer's delay is 0.5 ps longer at tt than with the
bench's old static clock (16.3 ps), because the clock now comes through `clk_buffer`.
The h1 share is lowest at slow, where the loop is the slowest (failure note "dfe_core:
the direct h1 loop does not close at the slow corner"), but with ±66 mV at the summer
output L1 regenerates fast enough that 95% of the step has arrived at the next crossing.

The ramp trains at -40 C, so its trained margin belongs to the codes found cold;
the tracking margin is a share of that trained value.

Training ends at nearly the same time at every corner because each step of the sequencer
runs for a fixed number of cycles.

## CPU of the block decks

The parameter part of a run is about twenty ngspice decks, and the model bench, the lane
bench and the planted summer-load fault each run it, so CI runs every block deck nine times.
Four changes to the benches took the dearest decks (`ctle_ac`, `summer_step`, the lane
bench's `aperture`, `drift_supply`, `summer_tap1` to `summer_tap3`, `threshold_16` and
`error_trim`) from 386 to 142 CPU s at tt and from 527 to 149 s at fast.

- `ctle_ac` gives every operating point the node voltages of one solved point as a
  `.nodeset` (doc/frontend.md), so no pair needs gmin or source stepping at tt and fast.
  At slow the seed does not help and is dropped.
- `summer_step` paces its step record and its h1 loop with two sines of 62 and 86 GHz on
  isolated 1 pF capacitors instead of breakpoints every picosecond. ngspice follows each
  breakpoint with a step a tenth as long at first order, so the two windows held 17,000
  time points, and now hold 2,800 (mean steps 1.6 and 1.2 ps at tt). The tail keeps its
  100 ps breakpoints. The aperture run is paced the same way (doc/lane.md).
- A block deck whose power-up stopped in the first two attempts (one with a tap, dLev or
  trim code on at fast, and `drift_supply` at tt) stopped within 40 ns, so a later attempt
  limits the step to 1 ns over the first 100 ns only, where it used to do so over the whole
  6 us. On `summer_tap1` at fast that gave the same sweep within 0.1 uV. The causes of those
  stops are now mended (codes loaded after the bias settles, a start current for the error
  latch, a 20 ns ramp first; failure note "Lane bench: block decks that needed a second or
  third power-up attempt"), and the attempts stay for a deck that still stops.
  The lane deck keeps its own attempts.
- `summer_span` also saves the error latch's preamplifier output. That sweep is the
  threshold sweep at dLev 0, which used to run again as a deck of its own (`threshold_0`).

The CPU and figures below were made with `python3 bench/lane.py model --corner tt --dir DIR`
(and `--corner fast`) before and after the changes, from the schematic, and recorded by
hand. The aperture figures are in doc/lane.md. The CPU rows of the results table above
predate the changes.

| Step | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| `ctle_ac` | 92.7 s | 15.8 s | 133.5 s | 15.7 s |
| `summer_step` | 125.2 s | 35.5 s | 136.7 s | 37.0 s |
| `summer_tap1`, `summer_tap2`, `summer_tap3` | 5.3, 5.7, 5.3 s | 5.6, 6.4, 7.0 s | 27.2, 21.9, 19.6 s | 6.6, 6.9, 6.7 s |
| `summer_span` and `threshold_0` | 8.3 and 8.8 s | 11.9 s | 8.5 and 9.5 s | 8.8 s |
| `threshold_16` | 9.0 s | 9.0 s | 25.8 s | 9.6 s |
| `drift_supply` | 20.0 s | 5.6 s | 4.1 s | 5.9 s |
| `error_trim` | 9.6 s | 10.0 s | 33.6 s | 12.2 s |
| every ngspice step of the bench | 354 s | 170 s | 494 s | 182 s |

The machine was shared, so a deck that did not change can differ by 10 to 30%. Every
printed figure that is not in the next table came out the same.

| Figure | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| `param_h0_mv` | 139.5 | 139.5 | 143.1 | 143.2 |
| `param_summer_delay_ps` | 16.81 | 16.81 | 14.18 | 14.3 |
| `param_summer_tail` | 0.04707 | 0.04708 | 0.05945 | 0.05948 |
| `param_summer_tail_ns` | 11.88 | 11.87 | 12.07 | 12.07 |
| `param_h1_share` (lowest, highest) | 0.9722 (0.9609, 0.9898) | 0.9724 (0.9608, 0.9897) | 0.9955 (0.9849, 1) | 0.9957 (0.9851, 1) |
| `param_gain_vc` | 0.01022 | 0.01018 | 0.009749 | 0.009749 |
| `param_tap_vc` | 0.1237 | 0.1243 | 0.09411 | 0.09411 |
| `train_margin_mv`, `train_inner_eye_mv` | 242.54, 270.07 | 242.53, 270.06 | 253.78, 282.17 | 253.19, 281.61 |
| `train_sigma_mv` | 1.482 | 1.482 | 1.406 | 1.408 |
| `code_tap3` of the training | -8 | -8 | -4 | -6 |
| `tracking_margin_pct` | 76.79 | 75.46 | 74.56 | 75.55 |
| `trained_margin_mv`, `worst_margin_mv` | 293.72, 225.54 | 328.84, 248.16 | 253.78, 189.21 | 253.19, 191.3 |

The step's parameters moved by 3e-4 of their value or less. The summer delay at fast moved
by 0.12 ps because the step is now read on 1.6 ps steps, and the pulse rows read it
rounded to 1 ps, 14 ps both times. `gain_vc` and `tap_vc` come from the difference of two
nearly equal readings, so the few 1e-6 by which `drift_supply` moved with its new power-up
show as 0.4 and 0.5% there.

The ramp's margins moved by up to 12%, although no parameter moved by more than 3e-4. The
ramp trains at -40 C and lands on one of a few code sets, and which one turns on such small
changes. At tt, the before run's parameter file with only `h1_share` replaced by the after
run's value (0.9722 to 0.9724) gave the after run's ramp exactly (CTLE2 code 7 instead of 3,
75.46%). At fast, replacing `h1_share` alone gave 74.23%, the tail alone 74.23% and the pulse
rows alone 75.87%, against 74.56% before and 75.55% after. So these margins carry a spread
of about a point from parameter noise far below any bench's accuracy, and the row (at least
70%) holds either way.

The same pair of runs at slow (with the `ctle_ac` fallback run alone by
`python3 bench/ctle_ac.py --corner slow`) took the dearest decks from 473 to 264 CPU s, a
cut of 44% only, because `ctle_ac` keeps its 128 stepped operating points there (127 s
before, 122 s after, the npz file unchanged). `summer_step` went from 144 to 37 s and
`drift_supply` from 19.5 to 6.7 s. Its step figures moved by 1e-4 as at the other corners,
and the ramp hardly at all (76.86 to 76.88%), but the training scenario landed on other
codes (CTLE 3 and 7 instead of 5 and 3) with a trained margin of 235.17 instead of
196.44 mV. Replacing only the pulse rows of the before run's file with the after run's
(a change of 1.2e-4) gave the after run's codes and margin, and replacing only `h1_share`
gave CTLE 3 and 5 at 222.27 mV. The training's code search at slow is that close to a tie.

## Agreement with the transistor lane

The lane bench compares the model's `eye` scenario with the transistor lane at the lane's
own codes, the logic's, on the parameter file that the same bench measured
(`model_eye_error_pct`). Both eyes are noiseless and read at the sampling instant, the
lane's at L1's sampling instant (doc/lane.md). The figures are those of `signoff run` (bench `lane`) in the clean-clone CI of the tree before the measured temperature, supply and jitter terms, schematic. The lane bench was not run again with them; its parameter file now carries the measured jitter and the phase-1 delay, which moves each phase-1 sample of the eye by its slope times about 0.7 ps.

| Corner, codes (CTLE; h1, h2, h3; dLev) | Transistor lane | Model | Error (row: at most 20%) |
|---|---|---|---|
| tt, 4 and 7; +7, -22, -20; 24 | 346.4 mV | 390.8 mV | 12.8% |
| slow, 4 and 5; +16, -16, -19; 19 | 278.6 mV | 306.3 mV | 10.0% |
| fast, 3 and 4; +6, -14, -13; 24 | 351.3 mV | 371.8 mV | 5.9% |

The model is higher at every corner. What it still leaves out is the order of limiting and
settling in the summer (the model settles first and limits after, the circuit the other
way round) and the taps' own timing through the slow summer output, neither of which is
measured yet.

Three measured terms brought the model there. Before them, on the budget's codes and the
eye read at the clock crossing, the last clean CI had the model at 231.4 against 189.9 mV
at tt (21.9%) and 296.7 against 249.4 mV at fast (19.0%). The summer's self-heating tail
takes about its own share (4.7% at tt, 5.9% at fast) off the fast eye, because the static
curve holds the heating in full and the data see only its fast part. The front end's gain
against its pulse response takes about 8 mV off at fast, where the transient runs 4% below
the pulse. The settled share of h1 matters where h1 is large: it moves the budget-code eye
by 0.3 mV, but the logic trains against the tap that the transistors apply. The earliest
model, with a tanh summer fitted over ±0.3 V and no settling, read more than twice the
transistor eye; `doc/failures/dfe_core-summer-settling.md` gives that step.

## Planted fault

A slip that draws the four summer load resistors of the DFE core in rhigh instead of
rppd, sized for about the same value at 25 C, is planted against `tracking_margin`
(`tests/faults/summer_load_rhigh.patch`). rhigh's temperature coefficient of -2300 ppm/K
takes the summer gain down as the ramp warms, and no loop of the logic restores gain. In
the clean-clone CI of fd7f072 `signoff run` applied it to a copy and ran the model bench at
every corner: the tracking margin fell to 59.43% at tt, 68.62% at slow and 59.02% at fast
against the row's 70% (71.81%, 74.71% and 73.28% without it), so the row catches it at
every corner. With the fault the error latch's threshold moves so far in input across the
ramp that the drift staircase's dLev window missed it at slow (-40 C) and fast (105 C);
the window then moves onto the crossing that its points extrapolate and the staircase runs
once more (doc/failures/model-bench-fault-window.md).

With the eye-ranked CTLE search the row catches the fault at fast only. On a patched copy
of this tree (`make model-bench CORNER=X` by hand, schematic parameters, seed 1) the
tracking margin read 76.91% at tt, 86.07% at slow and 62.61% at fast, where the fault
still fails the row. The old search on the same patched parameter files read 60.43%,
71.18% and 59.57% (the model by hand on the files of this run at tt and slow, the
clean-clone CI of 24dd733 at fast). The new search trains the faulted lane on CTLE 7 and
4 at tt and 6 and 5 at slow, whose larger eyes lose a smaller share to the falling gain:
the worst margin at tt rose from 173.9 to 227.2 mV. The fault is therefore caught, but
by one corner, and a design change that lifts fast's figure over 70% would leave the
`[[fault]]` entry without a row to fail.

On the single-tail CTLEs the fault is caught at every corner again. In the clean-clone CI
of cab799c `signoff run` read 63.12% at tt, 68.39% at slow and 58.58% at fast with it
(75.98%, 75.53% and 73.96% without it).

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
| `pulse`, `pulse_slope` | `ctle_ac`, `budget` | the budget's pulse of channel and CTLE for all 64 code pairs (FFT of the channel model times the transistor CTLE's AC response), read every UI from 3 UI before to 96 UI after one common sampling instant; the slope is the time derivative of the same pulse |
| `summer_gain` | `summer_base` | slope of the static summer sweep within ±20 mV (the lane's own figure) |
| `summer_limit` | `summer_span` | L of L tanh(g v / L) fitted to the ±0.3 V sweep with g held at the small-signal gain |
| `tap_lsb` 1 to 3 | `summer_tap1` to `summer_tap3` | shift of the summer output at 50 mV in for code 32 (the lane's own figures) |
| `dlev_lsb` | `threshold_0`, `threshold_16` | move of the error latch's decision point from code 0 to code 16 |
| `trim_lsb` 0, 1 | `drift_corner` | shift of each summer output for trim code 32 at 50 mV in |
| `trim_lsb` 2 | `error_trim` | move of the error latch's decision point for trime 32 from its point at code 0 |
| `offset` 0, 1 | `drift_corner` | summer output midway between ±20 mV in, so the schematic's own offset |
| `offset` 2 | `drift_corner`, `threshold_0` | the summer's offset less the error latch's decision point at dLev 0 |
| `offset_tc` | `drift_cold`, `drift_hot` | the same offsets at -40 and 105 C |
| `gain_tc`, `gain_vc` | `drift_*` | summer gain at -40 and 105 C, and with both supplies 5% down |
| `trim_tc` | `drift_*` | trim step of L1 0 at -40 and 105 C |
| `pulse_tc`, `pulse_vc` | `pulse_cold`, `pulse_hot`, `pulse_supply` | main cursor of the chosen pair from one-pair AC runs of the CTLE at the same temperatures and supplies |
| `noise_v` | `noise` | `.noise` of pads, termination and both CTLE stages at the chosen pair, integrated from 10 MHz to 40 GHz at the summer input |
| `jitter_s` | stated | 0.5 ps rms, see below |

The sampling instant is that of the budget's chosen pair: its pulse peak plus the budget's
offset from the peak. Every other pair is read at that same instant, because the lane's
clock phase is set there once and does not follow the CTLE code. A pair whose peak lies
later therefore shows a smaller main cursor and a pre-cursor, as it would on the lane.

The drift runs are one staircase deck each (`drift_corner`, `drift_cold`, `drift_hot`,
`drift_supply`): the DFE core and the error latch with the bias block and every DAC,
powered up from zero like the lane's other block decks, then five levels of 2 ns (-20 mV,
+20 mV, +50 mV, +50 mV with tap1 at 32, +50 mV with both trims at 32). A cold or hot run
changes only `.temp`, and the supply run lowers vcc and vdd together by 5% at the corner's
temperature, because the ramp lowers both. Relative slopes are (x(105 C) - x(-40 C)) /
145 K / x(corner) and (x(5% down) - x(corner)) / (-0.05 vcc) / x(corner), so `gain_vc`
and `pulse_vc` are per volt of vcc with vdd moving along.

The model scales summer gain, tap and dLev steps by one factor. The staircase also measures
the h1 step's own slopes at the summer input, which the bench prints as `param_tap_tc` and
`param_tap_vc` for comparison. At tt they are -3.3e-4 /K and 0.13 /V against -6.2e-4 /K and
0.0098 /V for the gain, so the model's tap steps follow the gain rather than their own
slopes. The tracking loops adapt the taps anyway, so this moves the margin little.

## Noise and jitter

`noise_v` is the rms noise at the summer input of the front end alone: pads, ESD, the 100
ohm termination, the 50 ohm source of the line and both CTLE stages at the chosen code pair,
loaded by 40 fF a side. The DFE core is not in the noise deck. Its operating point does not
converge by Newton (every node is NaN after the first iteration, as on the whole lane; with
the DACs removed too), and `.noise` has no other way to an operating point. So the summer's
own noise, and that of the latches, is missing from the model's margin. The CTLE's degenerated
pairs and the termination are expected to dominate, but this is not shown by a run.

`jitter_s` is stated, not measured: 0.5 ps rms. The bench clocks are ideal pulse sources
and ngspice's devices are silent in transient, so no run here can give a clock jitter. We
take 0.5 ps rms as an allowance for a clean 8 GHz reference through the two CML clock
buffers, about 0.8% of the UI. The model turns it into voltage through the pulse slope.

## The model bench

`signoff run` calls `python3 bench/lane.py model` once a corner as the command bench
`model`. By hand, `make model-bench CORNER=tt` runs the same bench in
`build/model_params/tt`. It runs the IP check, the CTLE AC run and the budget, the summer
sweeps, then the steps above. It writes `model_params.txt` and runs the model executable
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
| `param_*` | main parameters, for reading the log |
| `cpu_*_s` | CPU seconds of each step |

## Results

The model bench ran at each corner in CI (`signoff run` in a clean clone, schematic
parameters, seed 1). All four rows are met at every corner; the 85% stretch row is
missed.

| Figure | tt | slow | fast |
|---|---|---|---|
| Training from reset to the end of the first clean PRBS31 window | 127.05 us | 127.05 us | 127.24 us |
| PRBS31 errors and bits after training | 0 in 1,000,320 | 0 in 1,000,320 | 0 in 1,000,320 |
| Tracking margin through the ramp (row: at least 70%, stretch 85%) | 77.8% | 80.0% | 78.0% |
| Trained and worst margin at an estimated 1e-12 | 352.3, 274.0 mV | 402.0, 321.7 mV | 445.0, 347.1 mV |
| Budget's CTLE codes, main cursor at the summer input | 2 and 3, 171.1 mV | 2 and 4, 171.5 mV | 2 and 4, 174.9 mV |
| Logic's CTLE codes on the model | 1 and 0 | 2 and 1 | 3 and 4 |
| Summer gain and fitted limit | 1.32, 557 mV | 1.23, 617 mV | 1.44, 476 mV |
| Trim steps at the summer input (L1 0, L1 1, error latch) | 1.12, 1.09, 1.04 mV | 1.43, 1.40, 1.42 mV | 0.83, 0.81, 0.73 mV |
| Schematic offsets (L1 0, L1 1, error latch) | -0.84, -0.83, -1.00 mV | -0.66, -0.62, -0.77 mV | -1.08, -1.07, -1.29 mV |
| Slopes of gain and trim step | -6.2e-4 /K, 3.8e-3 /K | -5.4e-4 /K, 2.9e-3 /K | -7.3e-4 /K, 5.3e-3 /K |
| Noise (front end) and jitter used | 1.13 mV, 0.5 ps rms | 1.17 mV, 0.5 ps | 1.12 mV, 0.5 ps |
| Model speed over the ramp | 3.9e6 UI/s | 4.1e6 UI/s | 4.7e6 UI/s |

Training ends at the same time at every corner because each step of the sequencer runs
for a fixed number of cycles. A bench takes about 390 CPU seconds at tt: the 64-pair CTLE
AC run about 150 s, the summer sweeps about 100 s, the drift, pulse and trim runs about
55 s, the budget 13 s and the ramp about 60 s. The model's speed moves with the machine's load; at the rates above the 1.6e8-UI
ramp takes under a minute.

The model does not yet agree with the transistors. In the same CI run the lane bench
compared the model's inner eye at the lane's codes with the transistor lane's: 401.0
against 189.9 mV at tt (111.2%) and 424.1 against 249.4 mV at fast (70.1%), against the
row's 20%. The pulse rows come from the CTLE's small-signal response, and the summer
limit from a sweep over +-0.3 V that hardly bends, so neither carries the compression
of the front end at full swing, and the model leaves out the summer's own settling,
which adds a first post-cursor of its own.

## Planted fault

A slip that draws the four summer load resistors of the DFE core in rhigh instead of
rppd, sized for about the same value at 25 C, was tried against `tracking_margin`.
rhigh's temperature coefficient of -2300 ppm/K takes the summer gain down as the ramp
warms, and no loop of the logic restores gain. With a tt parameter file and only
`gain_tc` set to -2.9e-3 /K (the resistor's coefficient added to the measured one), the
ramp gave 58.4% against the row's 70%. A patched copy run with `signoff sim` stopped in
the one-pair CTLE AC operating point at 105 C (`pulse_hot`), a step that does not depend
on the patched file, so the catch is not shown and the fault is not yet in the sign-off.

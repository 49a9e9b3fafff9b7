# Real-number model

The model is a real-number SystemVerilog copy of the data path, one value per UI,
wrapped around the real logic (`rx_logic` from `logic/`). Verilator compiles it
together with a small C++ harness (`model/rx_model_main.cpp`) that drives `clk250`
and `clk125` and runs the scenarios below. `make model-build` builds
`build/model/rx_model_sim`.

The data path works a word at a time: at every rising edge of `clk250` each block
computes the 64 UIs of that word in order, so the DFE feedback still closes UI by
UI. For a sent bit stream a(k) of +1 and -1 and the pulse row of the CTLE pair
(ctle1, ctle2), the summer input is

    y(k) = p_scale * sum_j pulse[pair][j] * a(k + pulse_pre - j)
    x(k) = L * tanh(g * y(k) / L)

with g and L the front end's gain and limit at the present temperature (`ctle_gain` and
`ctle_limit` at the corner). On odd UIs, which phase 1 samples, y(k) also gets
`phase1_delay_s` * r(k), because the buffered clock's falling crossing, where phase 1
samples, comes that much later than half a period after the rising one. Noise and jitter
add w(k) = n(k) + t_j(k) * r(k) to x(k), where r(k) is the pulse slope summed the same
way and scaled by g and the tanh's derivative, n(k) is Gaussian of rms `noise_v` and
t_j(k) Gaussian of rms `jitter_s`, both seeded (xorshift64* and Marsaglia's polar
method). The pulse rows already hold the summer's own settling (see
below), so the summer is static apart from its self-heating. Its main pair follows the
measured curve F, and the tap, trim and threshold currents add at its output, as they do
in the circuit. With G = g_scale * `summer_gain`, c = `summer_tail`,
a = 1 - exp(-`ui_s` / `summer_tail_s`) and σ = `h1_share`:

    m(k)  = (1 - c) * F(x(k)) + c * h(k)            h(k+1) = h(k) + a * (F(x(k)) - h(k)),  h(0) = 0
    s(k)  = g_scale * (m(k) + (1 - c) * F'(x(k)) * w(k)) - summer_gain * (tap1 * t[1] * (σ d(k-1) + (1 - σ) d(k-2)) + tap2 * t[2] * d(k-2) + tap3 * t[3] * d(k-3))
    d(k)  = sign(s(k) + G * (offset[p] - trim_p * trim_lsb[p] + memory[p] * sign(u_p)))     p = 0 on even UIs, 1 on odd UIs
    e(k)  = sign(s(k) + G * (offset[2] - trime * trim_lsb[2] + memory[2] * sign(u_2)) - summer_gain * dlev * t[0])   even UIs only

where t[i] = `tap_lsb[i]` and t[0] = `dlev_lsb`, each scaled by its own temperature and
supply slope (below).

F interpolates linearly between the 101 points of `summer_curve`, which span
±`summer_span` at the summer input, and holds its end values beyond them. F' is the
slope of the segment that x(k) falls in. d(k) are the receiver's own decisions, `mute`
forces x(k) to zero, and the codes are the signed values of the logic's sign-and-magnitude
outputs. The error latch sits on phase 0. The deserialiser delivers the
decisions as 64-bit words whose boundary is set by the divider's power-up state, and the
subsampler passes on one error decision a word, at an even position (the true error
slot) that is also drawn from that state. Both are drawn from `+seed`.

The slicers can remember their last run, as the latches' hold pairs do through their
self-heating (review W4). u_p is a low-pass of slicer p's own decisions (+1 or -1), with
u_p(0) = 0 and b = 1 - exp(-2 `ui_s` / 5 ns) at each of its decisions, 5 ns being about
the thermal time constant of an npn13G2 with Nx=1 ("Offset bench", "How the search
equals the logic's"). The trip then moves by the whole of `memory[p]` towards the
decision that the slicer has mostly been taking, not in proportion to u_p, because
with a proportional term 2 mV of noise near the trip wore a 10 mV memory down to
under 6 mV. The logic bench's nominal case has no memory, and its `memory` case 10 mV
on each slicer.

The pulse rows are the response of channel, CTLE and summer to one bit, referred to the
summer input and read at the lane's sampling instant of the summer output. That puts the
summer's settling (about 16 ps to half of a small step at tt, with a tail of several tens
of picoseconds) into the linear part ahead of F. In the circuit the order is the other
way round: the main pair limits its current first, and the load settles after it. Doing
it in this order keeps one value per UI. The channel is the specification's, except where
the model bench is run by hand on another channel of the generator (Model parameters
page, "The model bench").

The static curve F is swept slowly, so it holds the main pair's self-heating in full. Data
moves faster than the pair's thermal time constant (about 12 ns), so only the fast part
1 - c of a step follows the bits, and the slow part c follows h(k), a first-order low-pass
of the summer's own output. On balanced data h(k) stays near zero, so the eye shrinks by
about c, and a run of equal bits lifts it back a little. At tt c is about 5%.

The first tap has to travel round the loop from L1 of one phase to the summer of the other
within a UI. At the sampling instant only the share σ of its step has arrived, and the rest
still carries the decision before, so h1 is split between d(k-1) and d(k-2). The logic
trains on this, so it finds the h1 and h2 codes that the transistors need with a late loop.

## Temperature and supply

At temperature T and supply vcc, with dT = T - `corner_temp_c` and dV = vcc less
`corner_vcc` (vdd moves by the same share as vcc, as in the benches):

| Quantity | Scale |
|---|---|
| pulse and pulse slope | p_scale = 1 + `pulse_tc` dT + `pulse_vc` dV |
| summer gain | g_scale = 1 + `gain_tc` dT + `gain_vc` dV |
| h1, h2 and h3 steps at the summer output | 1 + `tap_tc[i]` dT + `tap_vc[i]` dV |
| dLev step at the summer output | 1 + `dlev_tc` dT + `dlev_vc` dV |
| trim steps | 1 + `trim_tc` dT |
| slicer offsets | `offset[i]` + `offset_tc[i]` dT |

Three things are measured at -40 and 105 C instead of taken as slopes, because they do
not scale: the pulse rows, which hold the summer's settling, and the front end's gain and
limit. Between the corner and `temp_cold_c` the model takes the share
(`corner_temp_c` - T) / (`corner_temp_c` - `temp_cold_c`) of the cold value and the
rest of the corner's, and the same on the hot side, so the figures follow straight lines
through the three temperatures. At a corner that sits at one end of the ramp (fast at
-40 C, slow at 105 C), that end is the corner itself. The CTLE pair's tables are rebuilt
whenever the temperature moves, once a ramp step.

## Parameter file

One entry a line, `name index value`, with `#` comment lines. SI units, voltages
at the summer input. A later line for the same name and index replaces an
earlier one. A name the model does not know, a missing entry or a value that is
not a number stops the run.

| Name | Index | Meaning |
|---|---|---|
| `corner_temp_c` | 0 | temperature of the corner, C |
| `corner_vcc` | 0 | vcc of the corner, V; the ramp lowers it by 5% |
| `temp_cold_c`, `temp_hot_c` | 0 | temperatures of the cold and hot measurements, C, at or either side of the corner's |
| `ui_s` | 0 | unit interval, s |
| `pulse_pre` | 0 | cursors before the main one in each pulse row, at most 63 |
| `pulse_len` | 0 | cursors a row, at most 128 |
| `pulse` | pair * pulse_len + k | pulse response of channel, CTLE1, CTLE2 and the summer's settling at the sampling phase, referred to the summer input, V; pair = ctle1 * 8 + ctle2, k = 0 is `pulse_pre` UI before the main cursor |
| `pulse_slope` | as `pulse` | its time derivative at the sampling phase, V/s |
| `pulse_cold`, `pulse_slope_cold`, `pulse_hot`, `pulse_slope_hot` | as `pulse` | the same rows with the summer's settling at `temp_cold_c` and `temp_hot_c`, read at the corner's instant |
| `ctle_gain` | 0 | gain of the front end's transient against its pulse response, ahead of the limit |
| `ctle_limit` | 0 | output level of the CTLE pair's tanh limit at the summer input, V |
| `ctle_gain_cold`, `ctle_limit_cold`, `ctle_gain_hot`, `ctle_limit_hot` | 0 | the same two at `temp_cold_c` and `temp_hot_c`, the gain against the pulse response at that temperature |
| `summer_gain` | 0 | small-signal gain of the summer |
| `summer_span` | 0 | half the input span of `summer_curve`, V |
| `summer_curve` | 0 to 100 | static summer output at evenly spaced inputs from -`summer_span` to +`summer_span`, zero at zero input, V; it must not fall |
| `tap_lsb` | 1, 2, 3 | h1, h2, h3 step per code, V |
| `tap_tc`, `tap_vc` | 1, 2, 3 | relative slopes of each tap step at the summer output, 1/K and 1/V |
| `dlev_lsb` | 0 | error threshold step per code, V |
| `dlev_tc`, `dlev_vc` | 0 | relative slopes of the dLev step at the summer output, 1/K and 1/V |
| `trim_lsb` | 0, 1, 2 | trim step of L1 0, L1 1 and the error latch at the corner temperature, V |
| `offset` | 0, 1, 2 | slicer offsets at the corner temperature, V |
| `offset_tc` | 0, 1, 2 | their slopes, V/K |
| `memory` | 0, 1, 2 | trip shift of each slicer towards the decision it has been holding, V (0 for none) |
| `trim_tc` | 0 | relative slope of the trim step, 1/K |
| `gain_tc`, `gain_vc` | 0 | relative slopes of the summer gain, 1/K and 1/V |
| `pulse_tc`, `pulse_vc` | 0 | relative slopes of the pulse response, 1/K and 1/V |
| `noise_v` | 0 | rms noise at the summer input, V |
| `jitter_s` | 0 | rms clock jitter, s |
| `phase1_delay_s` | 0 | delay of phase 1's sampling instant from half a clock period after phase 0's, s, within half a UI |
| `summer_tail` | 0 | share of the summer's settled step that comes with its self-heating, c above, within ±0.5 |
| `summer_tail_s` | 0 | time constant of that slow part, s |
| `h1_share` | 0 | share of the h1 step settled at the sampling instant of the other phase, σ above, above 0 and at most 1.5 |

Every entry must be there (all 64 pulse rows, every index). The file that the
logic bench uses, `tests/cases/logic_params_tt.txt`, is an example.

## Running it

    build/model/rx_model_sim +params=FILE +seed=N +scenario=NAME [+codes=FILE] [+trace=FILE]

It prints `name = value` lines. It exits with 3 when the design fails the
scenario (training ends outside MISSION, the checker never locks, an assertion
fires), and with any other non-zero code when the run cannot be made (a missing or
garbled parameter or codes file, an unknown scenario). `+trace=FILE` writes the
mode and every code each 16 `clk125` cycles.

The seed sets the noise and jitter and the dividers' power-up state, which gives
the word boundary and the true error slot (even positions 0 to 62). At the start
of every scenario reset is held for 4 `clk125` cycles, and times are counted from
its release. The temperature is the corner's unless the scenario says otherwise, or
`+temp_c=T` (-40 to 105) sets it for the scenarios other than `ramp`.

The margin at an estimated 1e-12 is

    margin = inner eye - 2 * 7.03 * g_scale * summer_gain * sigma
    sigma  = sqrt(noise_v^2 + (jitter_s * slope_rms)^2)

where the inner eye is taken at the summer output from the noiseless s(k) (w(k) left
out) on the sent bits, as the smallest one less the largest zero, the
lower of the two phases, offsets and trims included, and slope_rms is the rms of r(k) at
the sampling instants over the same window.

### Scenarios

| Scenario | What it does |
|---|---|
| `train` | training to MISSION, then PRBS31 until the checker has counted 1e6 bits (7813 words) after a clear |
| `ramp` | `train` at -40 C, then -40 to 105 C over 1.6e8 UI (10 ms) in 153 steps of 2^20 UI, with both supplies falling linearly by 5% (dV = -0.05 `corner_vcc` at the end), background tracking on |
| `eye` | codes from `+codes=FILE` (lines `code_NAME = value`, NAME one of ctle1 ctle2 tap1 tap2 tap3 dlev trim0 trim1 trime, signed integers, every one needed), no training, no noise or jitter (the decisions too, as on the transistor lane), PRBS7 for 65536 UI after 16 cycles |
| `start` | a start request in mode `+start_mode=M` (0 to 5), then training again; FROZEN is reached by a 100-cycle DFE time-out |
| `timeout` | training with the time-outs given by `+timeout_reset=`, `+timeout_offset=`, `+timeout_ctle=`, `+timeout_dfe=`, `+timeout_mission=` (cycles); `+idle_in_mission=1` makes the transmitter idle once MISSION is reached |
| `prbs` | training, then `+planted=N` single bits flipped at the deserialiser output, 8 cycles apart |
| `zeros` | training, then 1000 cycles of all zeros (`+zero_cycles=N`) |
| `trace` | training and 5000 cycles of MISSION, for `+trace=FILE` |
| `offset` | from reset until OFFSET_CAL ends (trim searches and slot search), time-outs as in `timeout` |

`+start_taps=tap1,tap2,tap3,dlev` (signed) sets the START_TAPS register of the
logic for every training scenario.

### Outputs

| Name | Scenarios | Meaning |
|---|---|---|
| `training_us` | train, ramp | from the release of reset to the end of the first window of 1e6 PRBS31 bits, us |
| `training_mode_us` | train, ramp | from the release of reset to MISSION or FROZEN, us |
| `prbs31_errors`, `prbs31_bits` | train, ramp | errors and bits of the checker over that window |
| `code_ctle1`, `code_ctle2`, `code_tap1`, `code_tap2`, `code_tap3`, `code_dlev`, `code_trim0`, `code_trim1`, `code_trime` | train, ramp, eye, start, offset | codes at the end of the window (signed) |
| `mean_code_NAME` | train, ramp | mean of each code over the PRBS31 window |
| `mode`, `status`, `cal_fail`, `error_slot` | train, ramp, start, timeout, zeros, trace, offset | sequencer state at the end (doc/logic.md) |
| `true_slot` | as above | the error slot drawn from the seed |
| `reached_mission` | as above | 1 if MISSION was seen |
| `main_cursor_code` | as above | the main cursor of the present CTLE pair at the summer output, through the CTLE limit and F, in dLev codes |
| `inner_eye_mv` | train, ramp, eye | inner eye at the summer output, mV |
| `margin_mv` | train, ramp, eye | margin at an estimated 1e-12, mV at the summer output |
| `noise_mv`, `jitter_ps`, `slope_rms_v_per_ps`, `sigma_mv` | train, ramp, eye | the noise and jitter that the margin used, and sigma at the summer input |
| `trained_margin_mv`, `worst_margin_mv` | ramp | margin over the PRBS31 window after training and the lowest margin of the ramp's steps |
| `tracking_margin_pct` | ramp | worst margin as a share of the trained margin, % |
| `reached_mode`, `mode_after_start`, `final_mode` | start | the mode was reached, the mode after the request, the mode at the end |
| `errors_before`, `planted`, `counted`, `locked` | prbs | checker errors before planting, bits flipped, errors counted for them |
| `moved_NAME` | zeros | change of each code over the run of zeros |
| `offset_cal_us`, `trim_us` | offset | from the release of reset to the end of OFFSET_CAL, and to the release of `mute` at the end of the trim searches, us |
| `trip_code_l1_0`, `trip_code_l1_1`, `trip_code_error` | offset | each slicer's true trip in trim codes, its offset over its trim step at the present temperature |
| `ui_simulated`, `ui_per_s` | all | UI run and model speed in UI a second of CPU |

## Assertions

At the end of the PRBS31 window and of every ramp step, the model stops with exit 3
when the inner eye is closed while the logic is in MISSION, or when dLev is above
56 codes (90% of full scale) in MISSION (review R11). It reports an unknown bit from the data path into the logic, or an
unknown code from the logic. Verilator is two-state, so the unknown checks matter
only in a four-state simulator; the Icarus reset test of doc/logic.md covers the
logic's outputs. Every code is in range by its width (3 bits, or sign and 6 bits).

## Speed

The `ramp` scenario of the logic bench's parameter case ran 1.625e8 UI at 5.8 million
UI a second (one thread), against 7.0 million for the model before the CTLE limit and
the summer curve, both run back to back on the same machine. The case has no
temperature or supply slopes, so its tracking figure (99.0%) says nothing about the
lane. Two choices keep the cost down: the CTLE's tanh comes from a table of 4097 points
over ±4 `ctle_limit`, and the noise takes the summer curve's local slope instead of a
second look-up.

With the rows, the front end's gain and limit moving with temperature and the phase-1
delay, the ramp ran at 5.9 million UI a second in the model benches at tt and fast
(`python3 bench/lane.py model`, 27.6 and 27.5 CPU s for the ramp), against 6.6 million
and 24.7 s at tt in a run of the bench before them on the same day.

# piatrack-rx datasheet

A 16 Gb/s NRZ receiver slice in IHP SG13G2: pads and termination, two CTLE stages,
a half-rate three-tap DFE with one error latch, 1:4 CML demultiplexers per phase,
CML-to-CMOS converters and 1:8 CMOS deserialisers to 64 streams at 250 Mb/s.

Every figure on this page is from the schematic (no block is drawn yet) and names
the run that made it. A figure from the channel model or the budget says so.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc (HBT CML, hv switches) | 2.375 | 2.5 | 2.625 | V |
| vdd (sg13_lv back end, DACs) | 1.14 | 1.2 | 1.26 | V |
| Junction temperature | -40 | 25 | 105 | C |
| Data rate | | 16 | | Gb/s |
| Half-rate clocks ck0, ck90 | | 8 | | GHz |
| Reference current `iref` | | 100 | | uA |

## Input

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Differential return loss, worst to 8 GHz | 13.0 dB | 12.0 dB | 13.9 dB | `make input-rl CORNER=...` (`bench/input.sp`) |
| Mute residual at the summer input, PRBS7 on the line | 0.26 mV | 0.35 mV | 0.19 mV | `make mute CORNER=...`, recorded (`doc/frontend.md`) |
| Pad and ESD capacitance a side | 150 fF | | | `circuits/rx_input.sp` (100 fF metal stated, diodes about 48 fF) |
| Centre tap `vct` | 2.142 V open circuit (6/7 vcc), 2.134 V with CTLE1's bases | | | `make ctle-op`, recorded |

## Channel (model)

The channel is the project's own model of 2 m of 100 ohm twinax with package and
board traces (`channel/make_channel.py`). Its loss, pads included, is 4.74 dB at
1 GHz, 10.30 dB at 4 GHz, 16.00 dB at 8 GHz and 27.22 dB at 16 GHz (`make budget`).
Its ngspice pulse response agrees with the inverse FFT of its S21 within 0.76% of
the peak (`make channel_check`).

![Channel loss](plots/channel_loss.png)

## Equaliser

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| CTLE boost at 8 GHz over DC, codes 0, 0 to 7, 7 | 5.1 to 15.7 dB | 5.5 to 15.3 dB | 4.5 to 15.6 dB | `make ctle-ac CORNER=...`, recorded (Front end and CTLE, Measured response) |
| CTLE cascade DC gain | -6.8 dB | -7.3 dB | -6.3 dB | same |
| Summer input level at 10% compression | 252.0 mV | 282.3 mV | 221.9 mV | `make summer-range`, recorded |
| Largest PRBS7 level at the summer input at the budget's codes in the lane bench (5, 6 at tt; 5, 0 at slow; 5, 4 at fast), share of that bench's own 10% compression level | 0.91 | 0.72 | 0.96 | lane bench's first steps in `signoff run` (clean-clone CI of cab799c; budget on the channel model with the schematic blocks), recorded |
| Summer gain | 1.32 | 1.22 | 1.43 | `make dfe-gains CORNER=...` |
| h1, h2, h3 LSB at the summer output | 2.71, 1.35, 0.85 mV | 2.90, 1.45, 0.91 mV | 2.51, 1.26, 0.79 mV | same |
| dLev LSB at the summer input | 7.39 mV | 8.97 mV | 6.02 mV | same |
| L1 trim LSB at the summer input | 1.02 mV | 1.18 mV | 0.87 mV | same |
| Error latch trim LSB at the summer input | 1.05 mV | 1.27 mV | 0.85 mV | same |
| cml_latch clock-to-Q at 8 GHz | 7.45 ps | | | `make dfe-latch` |
| h1 loop (clock-to-Q, settling to 95%, aperture and duty allowance), worst of 48 and 52% duty | | 87.8 ps of 56.25 ps, 4 wrong decisions in 11, no settled loop at 52% (idac cells on the core) | | `make dfe-h1loop CORNER=slow`, recorded |

At typical `make budget` on the present CTLE table picks codes 5 and 1, with a
residual beyond h3, pre-cursor included, of 18.1% of the main cursor against 20%
(channel model and the schematic CTLEs' AC response, recorded).

## Clocks and back end

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| I clock buffer duty cycle | 49.65% | 49.69% | 49.59% | `make clocks-tree CORNER=...` |
| I clock buffer 20-80% edge | 9.9 ps | 12.3 ps | 7.8 ps | same |
| 1:4 tree, PRBS7 of each phase recovered | yes | yes | yes | same |
| 2 GHz CMOS clock duty cycle (45 to 55%), 375 ohm source / from `cml_div2` | 49.2 / 50.4% | 49.6 / 52.0% | 48.9 / 49.3% | `make cmos-converter CORNER=...`, recorded |
| Same, either supply at either end of its 5% | 49.2 to 52.0% at ss 105 C and ff -40 C | | | `make crossed CROSSED_BLOCKS=converter`, recorded |
| Deserialiser words recovered (hand-written dynamic cell, 181 MOSFETs, present converter, twelve words) | yes | yes (ramped start) | yes | `make cmos CORNER=...`, recorded |
| Capture setup and hold at the deserialiser input | 240, 251 ps | 234, 253 ps | 228, 259 ps | same |
| Largest terminal pair in the deserialiser (1.32 V rating; not met) | 1.485 V | 1.395 V | 1.564 V | same |
| clk250 falling edge to q0..q7 | 629 to 723 ps | 622 to 742 ps | 654 to 719 ps | `make cmos CORNER=...`, recorded (converter with followers) |

## Bias and DACs

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| h1 DAC full scale | 982 uA | 958 uA | 994 uA | `make dac` |
| Worst DNL, INL (h1) | 0.016, 0.25 LSB | 0.014, 0.20 LSB | 0.033, 0.40 LSB | same |
| Trim reference (PTAT) | 31.8 uA | 36.6 uA | 27.5 uA | same |
| Trim reference slope, -40 to 105 C at tt | 3357 ppm/K | | | same |

## Lane

Transistor lane with PRBS7 at 16 Gb/s through the channel model and the pads, from
the lane bench (`bench/lane.py`), on the codes that the logic trained on the model at
each corner. The bench and its figures are described in `doc/lane.md`. The figures are those of `signoff run` in the clean-clone CI of cab799c.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Bit errors, bits compared (eight streams) | 0 of 520 | 0 of 520 | 0 of 520 | `signoff run` (bench `lane`) in CI, recorded |
| Transistor deserialiser words | 0 errors in 96 bits | 0 errors in 96 bits | 0 errors in 96 bits | same |
| Eye at the DFE summer output at L1's sampling instant (schematic) | 295.8 mV, 0.896 UI | 239.2 mV, 0.872 UI | 345.2 mV, 0.896 UI | same |
| Energy per bit, both supplies, clock buffers included | 13.13 pJ | 12.08 pJ | 14.24 pJ | same |
| vcc, vdd current | 76.8 mA, 15.1 mA | 74.9 mA, 13.6 mA | 79.1 mA, 16.0 mA | same |
| Model's inner eye against the lane's | 334.4 mV (13.1%) | 261.8 mV (9.5%) | 376.9 mV (9.2%) | same |
| Error latch against the trained threshold at its own sampling instant, clear samples | 3 of 116 disagree | 5 of 110 disagree | 3 of 108 disagree | same |

## Logic and model

The logic is synthesisable SystemVerilog (`doc/logic.md`); the real-number model around
it takes its parameters from block benches at each corner (`doc/model_params.md`).
Figures from the model are estimates with the noise and jitter stated.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Logic bench checks, failures | 163, 0 | | | `signoff run` (bench `logic`, typical parameter case) in CI, recorded |
| Output bits unknown after reset (Icarus) | 0 | | | same |
| Training, reset to the end of the first clean 1e6-bit PRBS31 window | 143.07 us | 142.80 us | 143.26 us | `signoff run` (bench `model`) in CI, recorded |
| PRBS31 errors after training | 0 in 1,000,320 | 0 in 1,000,320 | 0 in 1,000,320 | same |
| Tracking margin through the ramp, share of trained | 75.98% | 75.53% | 73.96% | `signoff run` (bench `model`) in CI, recorded |
| Noise (front end, rms) and clock jitter (clock buffer, rms) | 1.07 mV, 0.019 ps | 1.18 mV, 0.023 ps | 1.09 mV, 0.015 ps | same |
| Generic cells after `synth` | 12500, 1333 of them flops | | | `make logic-synth`, recorded |

## Not met or not measured yet

The residual slicer offset after trim fails the specification's 8 mV in the offset bench
run by hand (schematic, fixed-seed mismatch, 30 samples at tt and 15 at slow and fast;
"Offset bench", section Results): worst 33.5 mV at tt, 46.8 mV at slow and 22.7 mV at
fast; the bench is not in sign-off yet. The extracted eye at slow (the DFE core is not
drawn) and the logic's flow are not measured yet. The deserialiser's stack, precharge and dynamic nodes exceed the 1.32 V rating of sg13_lv devices at every corner (table above). The reasons stand in `signoff/pending`.

# piatrack-rx

piatrack-rx is a 16 Gb/s NRZ receiver slice in IHP SG13G2 for the copper-cable
Ethernet ports of a switch chip. It takes the differential pad pair and delivers
64 streams at 250 Mb/s (a 128-bit word at 125 MHz after the logic's gearbox). The
data path is npn13G2 current-mode logic on a 2.5 V supply; the deserialiser, DACs
and logic are sg13_lv CMOS on 1.2 V. Two CTLE stages and a half-rate three-tap
DFE equalise a 16 dB channel. The equaliser is trained once and then tracks in the
background by data-filtered sign-sign LMS (the sign of the error times the sign of
the data), with no ADC and no multiplier.

```
 pads+ESD   CTLE1 (low zero)  CTLE2 (high zero)
 inp/inn -> 100R -> ----------> ----------+--> summer 0 --+--> L1 0 -> L2 0 -> L3 0 -> 1:4 CML demux -> 4x CML2CMOS -> 1:8 CMOS
                                          |               +--> error latch (+-dLev) -> subsampler -> rx_err
                                          +--> summer 1 -----> L1 1 -> L2 1 -> L3 1 -> 1:4 CML demux -> 4x CML2CMOS -> 1:8 CMOS
 ck0 (I) -> clock buffer -> L1 L2 L3, error latch      ck90 (Q) -> clock buffer -> /2 -> /2 -> demuxes, CML2CMOS -> /8 -> clk250, /2 -> clk125
 iref -> bias -> tails, DAC references (PTAT for the trims); 7-bit DACs for taps, dLev and trims; level shifters for the CTLE switches
```

Every block is one hand-written SPICE subcircuit of kit devices in `circuits/`
(ports and levels in `doc/blocks.md`). The lane top `circuits/rx_lane.sp` wires
them together.

## Results

Every figure below is from the schematic (no layout exists yet) and names the run
that made it. The lane figures come from `bench/lane.py`, which `signoff run` runs
at each corner; the values quoted here were recorded from `make lane-bench
CORNER=tt`, the same bench run by hand. Block figures come from the block benches
named.

| Figure | Value | Source | Run |
|---|---|---|---|
| PRBS7 at 16 Gb/s through pads and channel, transistor lane, tt | 0 errors in 520 bits of the eight streams and 96 bits of the two transistor deserialisers | schematic | `signoff run`, recorded from `make lane-bench CORNER=tt` |
| Eye at the DFE summer output, tt | 284 mV, 0.89 UI | schematic | same |
| Energy per bit, tt, both supplies | 13.8 pJ (vcc 82.0 mA, vdd 13.2 mA) | schematic | same |
| Error latch against L1 0 at zero threshold, and against the summer output at the trained dLev, tt | 0 and 0 disagreements (122 clear samples in the second half) | schematic | same |
| Mean differential pad voltage over four PRBS7 periods, tt | 2.8 mV | schematic | same |
| Transistor lane at fast (-40 C, 1.26 V and 2.625 V) | 0 errors in 520 + 96 bits, eye 304 mV and 0.90 UI, 15.0 pJ | schematic | `signoff run`, recorded from `make lane-bench CORNER=fast` |
| Transistor lane at slow | no result: the lane deck finds no power-up point | schematic | `signoff run` |
| Differential return loss to 8 GHz | 13.0 dB tt, 12.0 dB slow, 13.9 dB fast (row: at least 8) | schematic | `make input-rl CORNER=...` and `signoff run` |
| Channel loss at 8 GHz, pads included | 16.0 dB | model of the channel | `make budget` |
| CTLE boost at 8 GHz over DC | 6.1 to 15.2 dB over the codes at tt | schematic | `make ctle-ac` |
| Residual ISI beyond h3 at the chosen codes | 16.4% of the main cursor (plan: at most 20%) | model of the channel, transistor CTLE response | `make budget` |
| Summer gain, h1 LSB at the summer output | 1.32, 2.71 mV at tt | schematic | `make dfe-gains` |
| h1 loop at typical | 36.1 ps of 56.25 ps | schematic | `make dfe-h1loop` |
| 1:4 demultiplexer tree, PRBS7 of each phase | error-free at tt, slow, fast | schematic | `make clocks-tree CORNER=...` |
| Deserialiser | words recovered at tt and fast, fails at slow | schematic | `make cmos CORNER=...` |

The lane's equaliser codes do not come from the logic yet, because the logic and
the model do not exist. They come from the budget's data-filtered sign-sign LMS on
the channel model with the transistor CTLE's AC response at the corner (CTLE codes
5 and 7 at tt), converted to DAC codes through the tap and threshold steps that the
lane bench measures at the same corner. The bench places the I clock from the
budget's sampling instant and the measured clock buffer and summer delays (76.4 ps
at tt); it is not swept on the transistor eye.

![Summer eye at tt](doc/plots/eye_tt.png)

The rows that are not met yet, and the parts that are not built yet, stand in
`signoff/pending` with their reasons. CI prints that list.

## Running

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | builds the channel and the budget, then runs the transistor lane at one corner (`signoff sim`) |
| `make test` | builds everything, runs the unit tests, then `signoff run` whole on every configuration in `signoff/` |

`make test` is the test command that CI runs (`.ci/run`). The lane bench takes
about 53 CPU minutes at tt (48 of them in the 38.6 ns lane transient) and about
71 at fast, so its time-out in `signoff/lane.toml` is 100 minutes, and a whole
`make test` takes over an hour with the three corners side by side. `make lane-bench CORNER=tt` runs the
same bench outside `signoff` in `build/lane/tt`, where it also draws the summer
eye (`make eye-plot` copies it to `doc/plots`). Block benches have their own
targets: `make input-rl`, `make ctle-ac`, `make dfe`, `make headroom`, `make
clocks`, `make cmos`, `make dac`, `make budget`, `make channel_check`.

## Tools

The project needs ngspice 45 with the OSDI models of IHP SG13G2 (`PDK_ROOT`),
Python 3.11 with numpy, scipy, scikit-rf and matplotlib, and `signoff`, the
sign-off command installed on the build machine. `signoff run` judges the
project's benches against the locked limits in `signoff/lane.limits.toml`. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

## Documents

| Document | Subject |
|---|---|
| `doc/blocks.md` | block ports, signal levels, clock phases, bias contract |
| `doc/datasheet.md` | operating conditions and measured figures |
| `doc/design_review.rst` | review findings, fixes and the runs that cover them |
| `doc/lane.md` | the lane bench: steps, run plan, figure definitions and results |
| `doc/frontend.md`, `doc/dfe.md`, `doc/clocks.md`, `doc/cmos.md`, `doc/dac.md` | block designs |
| `doc/budget.md` | channel model, pulse response, cursors and the LMS code search |
| `doc/headroom.md` | headroom of the linear chain at the supply and temperature extremes |
| `doc/failures/` | design failures met so far, with cause and fix |

# CMOS back end

The back end takes the 2 Gb/s streams of the CML demultiplexers and the 2 GHz CML
clock down to the 1.2 V domain, deserialises each stream 1:8 into 250 Mb/s words,
makes the word clocks, and retimes one error decision per word for the logic. All
of it sits on sg13_lv devices except the HBT followers and latches that run from
`vcc`. Every figure here is from the schematic (kit devices with estimated wire
loads), made by `make cmos CORNER=...` (`bench/cmos/bench.py`) with run folders
`build/cmos/CORNER`.

## Blocks and ports

| Block | Ports | Function |
|---|---|---|
| `cml2cmos` | `inp inn out vbn vcc vdd vss` | level D CML to CMOS, one for each of the 8 data streams and one for the clock |
| `cmos_clkdiv` | `clk2g clk250 clk125 vdd vss` | divides `clk2g` by 8 and 16 |
| `cmos_deser18` | `din clk2g clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss` | 1:8 deserialiser, `q0` the earliest bit |
| `cmos_deser18_input` | `din clk2g vdd vss` | the deserialiser's two input inverters alone, as a load |
| `err_subsampler` | `ep en ck0p ck0n ck2p ck2n clk250 rx_err vbn vcc vdd vss` | keeps one phase-0 error decision in 32 and launches it with the words |

## cml2cmos

The converter takes a level D pair (high at `vcc`, low 300 mV under it) and gives a
rail-to-rail output on `vdd`. It has no follower and no HBT. Each input drives the
gate of its sg13_lv pair through a 26 kohm rhigh resistor with a 96 fF cap_cmim
across it, and an nmos sink on the gate draws a current through the resistor. The
sinks mirror the current of a third rhigh resistor, 1.13 times as long, which runs
from `vcc` to a node held 0.14 to 0.19 V under `vdd` by the source of a pmos (`xm15`)
whose gate sits one Vsg under `vdd` (the diode `xm16` on one `vbn` unit). That current is
about (`vcc` - `vdd`) / R, so the drop in each input resistor follows `vcc` - `vdd`,
the input's own common mode (`vcc` - 0.15 V) cancels, and the gates sit a fixed
distance under `vdd`. The resistor ratio does not depend on the resistor corner.
The 13% by which the reference resistor is longer lifts the gates by about 0.15 V
and leaves them moving by about 40 mV between the two ends of `vcc`'s range.

| Level | tt | ss 105 C, `vdd` 1.14 V | ss 105 C, `vdd` 1.26 V | ff -40 C, `vdd` 1.14 V | ff -40 C, `vdd` 1.26 V |
|---|---|---|---|---|---|
| pair gates, `vcc` high | | 0.843 to 1.053 V | | 0.819 to 1.023 V | 0.901 to 1.106 V |
| pair gates, `vcc` low | 0.851 to 1.059 V (2.5 V) | 0.807 to 1.016 V | 0.887 to 1.099 V | | 0.873 to 1.078 V |

The table gives the clock converter's gates with its 375 ohm source (`make
cmos-converter` at tt, slow and fast, `make crossed CROSSED_BLOCKS=converter` at
the split-supply cases). The capacitors carry the edges past the resistor. On an
edge the gate takes about three quarters of the input step, and a 120 kohm rhigh
resistor between the two gates sets their resting difference to the same share,
so a long run of equal data bits leaves the gates where a clock takes them and the
next edge is not delayed (see the failure note on long runs). That resistor
carries no common-mode current. Each sink takes about 50 uA from its input, which
lowers the driving stage's levels by 19 mV (`cml_div2`, 375 ohm), 30 mV
(`cml_demux12`, 600 ohm) or 37 mV (the subsampler's latch, 750 ohm).

Two mirror amplifiers take the gates, the second with its inputs crossed. Each is a
w=10u pair on a 400 uA tail from `vbn` with a w=16u pmos mirror. A mirror output rises
more slowly than it falls, and the two amplifiers do so on opposite edges. Every
buffer stage after them is a pair of inverters, one for each side, with weak
cross-coupled inverters between the two outputs, so on each edge the fast side
pulls the slow one and both sides cross together. The stages are 0.7u/2.8u (its
threshold sits in the middle of the mirror output's swing), 3u/4.4u (the n to p
ratio centres the duty cycle) and 10u/22u, which drives the whole `clk2g` net
(about 250 fF). The complementary output is unloaded. With one amplifier and a
skewed inverter chain the duty cycle reached 60 to 76% with ss devices at 1.14 V,
whatever the gate level (see the failure note on the single mirror's duty cycle).

| `clk2g` duty cycle, 375 ohm source / from `cml_div2` | `vcc` 2.375 V | `vcc` 2.625 V |
|---|---|---|
| ss, 105 C, `vdd` 1.14 V | 49.6% / 52.0% (slow) | 49.7% / 52.0% |
| ss, 105 C, `vdd` 1.26 V | 49.2% / 50.8% | |
| ff, -40 C, `vdd` 1.14 V | | 49.2% / 49.9% |
| ff, -40 C, `vdd` 1.26 V | 49.2% / 49.5% | 48.9% / 49.3% (fast) |
| tt, 25 C, 1.2 V and 2.5 V | 49.2% / 50.4% | |

The tt, slow and fast entries come from `make cmos-converter` on the present
deserialiser (run folders `build/cmos/converter_CORNER`), where the clock delay reads 296,
366 and 242 ps. The slow entry read 50.4% / 52.8% in an earlier run of the same bench.
The four earlier crossed cases read 48.1 to 52.4% with the 375 ohm source and up to
54.4% from `cml_div2` (slow_cold), as listed in the crossed corners page.

The converter replaced two npn13G2 followers, each driving a 1.6 kohm over 3.2 kohm
rppd divider to ground. The gates then sat at two thirds of the follower output,
a level that followed `vcc` and the follower's Vbe, not `vdd`. With ss devices at
105 C, `vcc` at 2.625 V and `vdd` at 1.14 V the pair was left with about 0.09 V
between drain and source and `clk2g` stuck near 1.14 V (see the failure note on
split supplies). The followers were also where every whole-lane stop so far was
reported (see the failure note on follower cut-off).

A power-up from zero, as the lane does it (supplies ramped over 1 ns under `uic`
with gear, sources static for 200 ns, then the stimulus in the same transient), runs
through and gives the figures of the Newton start (`bench/cmos/converter.py
--power-up`, run folders `build/cmos/powerup_CASE`):

| Power-up from zero | CPU | `clk2g` duty, 375 ohm source / from `cml_div2` |
|---|---|---|
| tt | 300 s | 49.1% / 50.3% |
| fast | 315 s | 48.9% / 50.4% |
| ss, 105 C, `vcc` 2.625 V, `vdd` 1.14 V | 308 s | 49.7% / 52.2% |
| ff, -40 C, `vcc` 2.625 V, `vdd` 1.14 V | 321 s | 49.2% / 51.0% |

At 2.625 V, 1.26 V and 105 C (`make cmos-converter CMOS_STRESS=--stress`, run
folders `build/cmos/converter_tt_stress` and `build/cmos/converter_fast_stress`) the
largest voltage between two terminals of any sg13_lv device of the three converters
is 1.311 V with tt devices and 1.306 V with ff devices, in both cases on `xm37` of
the data converter, whose lightly loaded output overshoots `vdd` on its edges. The
gates reach 1.149 and 1.172 V.

| Supply current at tt, each converter | before | now |
|---|---|---|
| `vcc`, own pin | 0.638 mA | 0.042 mA |
| `vcc`, drawn through the driving stage's load | none | 0.09 mA (two sinks) |
| `vdd`, clock converter with the `clk2g` load | 1.260 mA | 2.073 mA |
| `vdd`, data converter | 0.427 mA | 0.925 mA |

Over the lane's ten copies (eight data, one clock, the subsampler's) that moves
about 5 mA from `vcc` to `vdd`, so the total current is about the same and the
power about 6 mW lower. The "before" figures come from the same bench with the
previous circuit (`bench/cmos/converter.py --cell`, run folder `build/conv/old_tt`),
the others from `make cmos-converter CORNER=tt` (run folder
`build/cmos/converter_tt`).

## Clocks

`cmos_clkdiv` is a 4-stage Johnson counter on the rising edge of `clk2g`, with a
toggle flop for `clk125`. In its eight legal states the feedback into the first
stage is the inverted last stage. One and-or-invert gate adds a term (q2 and not
q1), which never changes the feedback in a legal state (where it is true, q3 is
high as well) and pulls any illegal state into the legal cycle within five counts, so the divider needs no reset and starts counting from
whatever state it powers up in (checked over all 16 states by enumeration).
`clk250` is stage 1. The enable of the `clk125` toggle is a 2-input nor of stages
0 and 3, registered, which is high only in the state before stage 1 rises, so
`clk125` changes on the same `clk2g` edge as each rising edge of `clk250`. Both
leave through identical flops and identical two-inverter buffers.

Every path between flops is a flop and at most one gate (two for the toggle, an
inverter and the xor). A binary counter with registered toggle decodes failed at
slow: a flop there takes 227 ps from its clock to its output, and the decode of
bit 3 (complement inverter, 3-input nand, inverter) settled 449 ps after the edge,
too late for the next one, so `clk125` toggled at the `clk250` rate. In the
Johnson counter the slowest path settles about 290 ps after the buffered clock
edge at slow.

| Edge | Follows | Delay at tt |
|---|---|---|
| `clk250` rise and fall | `clk2g` rising edge | 449 to 455 ps |
| `clk125` rise and fall | the same `clk2g` edge as the `clk250` rising edge | 22 to 30 ps ahead of `clk250` rise |

The `clk125` lead comes from its lighter load in the testbench (50 fF against
about 200 fF on `clk250`). The logic's clock tree balances the two.

## Sampling point of the deserialiser

The demultiplexer outputs change within 40 ps after the rising edge of the 2 GHz
CML clock, and the clock converter is fed from `qdp/qdn`, which are in phase with
that clock. Data and clock pass through identical converters, so `din` changes
close to the rising edge of `clk2g` (the clock converter is 15 to 35 ps slower
than the data converter in `make cmos-converter`, where each is driven through the
load resistance of its CML stage, because it drives the whole `clk2g` net).The shift
register therefore samples on the falling edge of `clk2g`, in the middle of the
500 ps bit. The lane has the same timing: its compare reads the converter outputs
at the same falling edge.

The testbench measures the capture margin at the ports of the deserialiser, with
the converters between the CML sources and `din` and `clk2g` as in the lane: setup
is the time from the last change of `din` to a falling edge of `clk2g`, hold the
time from that edge to the next change, each the smallest over the run.

| Capture margin at `din` | tt | slow | fast |
|---|---|---|---|
| setup (ps), `make cmos-converter` | 233 | 228 | 218 |
| hold (ps), `make cmos-converter` | 264 | 265 | 267 |
| setup / hold (ps), full testbench | 240 / 251 | 234 / 253 | 228 / 259 |

The converter figures come from run folders `build/cmos/converter_CORNER`, the
full testbench's from `make cmos CORNER=...` (run folders `build/cmos/CORNER`). At the eight crossed cases setup is at
least 219 ps and hold at least 250 ps (crossed corners page).

Inside the cell `din` passes one inverter and `clk2g` three (the input inverter and
the two of the shift clock) before the shift flops, so the flops sample about two gate
delays later than the port edge, some 100 to 150 ps at slow in the trial decks, which the
margins at the ports below leave out.

## cmos_deser18

The deserialiser is a shift register of eight dynamic flops and a bank of eight static
latches that takes the shift register once a word. It is written by hand and holds 181
MOSFETs, against 624 in the static version that it replaced (transmission-gate flops
with keepers, once generated).

| Part | MOSFETs | Clock |
|---|---|---|
| input inverters on `din` and `clk2g` (`ckd`) | 4 | |
| shift clock `ckf`, two inverters behind `ckd` | 4 | |
| shift register, eight flops of nine devices | 72 | rising edge of `ckf` |
| `clk250` inverter, window flops `pb` and `h`, `p` inverter and keeper, nand and two enable inverters | 29 | `ckd` |
| word latches and output drivers | 72 | `en`, `enb` |

`din` goes through one 0.5u/1u inverter to the first flop and `clk2g` through one
3u/6.6u inverter, which keeps the `clk2g` load of the static cell that the converter was
sized for. `cmos_deser18_input` holds exactly these four devices, with 1 fF on the data
side and 22 fF on `ckd` for the devices that it leaves out.

The shift flops are single-phase dynamic flops (a precharged middle stage) on `ckf`, so
they sample on the falling edge of `clk2g`, as before. Each one inverts, so the register
holds the bits alternately true and inverted. A flop output is driven while `ckf` is
high and floats for the quarter period while it is low, too short to leak away at slow,
and only gates read it. A held high output dips for a moment after each clock edge,
while the middle stage discharges.

The word window comes from two more flops on `ckd`. `pb` samples `clk250`, through one
inverter, on the rising edge of `ckd`, and an inverter makes the static `p` from it. `h`, the
same flop with its nmos and pmos exchanged, copies `p` on the falling edge. It reads `pb`
directly, since `pb` cannot move while `ckd` is low. `p` and `h` are both high only from the
first falling edge of `clk2g` that sees `clk250` low until about half a period later, and a
nand and two inverters make the latch enables `en` and `enb` from them. `clk250` falls one
divider delay after a rising edge of `clk2g`, from about 330 ps at fast to 650 ps at slow.
For any delay between 250 and 750 ps the first falling edge of `clk2g` to see it is the next
one, so the window falls on the same cycle at every corner and the words keep one
alignment. The testbench prints how far the `clk250` falling edge stays from the `clk2g`
falling edges on both sides. The latches open as the shift register settles on that edge
and close before its next move, because the shift register's clock runs two inverters
behind the window flops' clock.

The nand must not read a floating node. In the first version it read the flop output
directly, and when `h` shut the window, the channel of the nand's upper device lifted that
floating node to 1.75 V at fast (see the failure note on terminal voltages). A weak keeper
(0.15u devices) on `pb` now holds it between clock edges, and it stays at or under
1.306 V in every run of the testbench. The keeper slows the falling `pb` that opens the window, which is why the flop's
output nmos are 0.6u.

Each latch is a clocked inverter, which reads its flop through gates only, into a node
held by a weak keeper (0.15u/0.39u), and an output inverter (0.6u/1.3u) that drives the
port. The latches behind inverted flops (`q0`, `q2`, `q4`, `q6`) add one inverter to
restore the polarity. The latches are static, so each word holds for the whole 4 ns.

A word holds the bits sampled on the eight falling edges of `clk2g` up to and including
the first one after `clk250` falls, `q0` the oldest. The static cell loaded its word
register a few cycles after the `clk250` edge and sent it out on the next one, so every
bit now leaves about one word earlier, and the outputs change 0.6 to 0.8 ns after the
falling edge of `clk250` instead of 0.3 to 0.5 ns. The logic still takes them on the
next rising edge of `clk250`. The lane reads the words 2 ns after the falling edge and
finds their latency itself, so its reading stands. The testbench now reads them there
too (it read them at 1 ns).

Figures from `make cmos CORNER=...` with twelve words and the converter without followers
(run folders `build/cmos/CORNER`), schematic. The slow deck starts from the supply ramp
(see the testbench section), so its offset counts 32 more bits.

| Figure | tt | slow | fast |
|---|---|---|---|
| words match the sent stream at exactly one offset | yes (offset 16) | yes (offset 44) | yes (offset 20) |
| `rx_err` lags that match every word | 20 only | 22 only | 19 only |
| `clk250` falling edge to `q0`..`q7` | 670 to 762 ps | 642 to 762 ps | 696 to 760 ps |
| words at the `clk250` rising edge, setup / hold | 1234 / 2674 ps | 1242 / 2638 ps | 1239 / 2698 ps |
| `clk250` falling edge after the last `clk2g` falling edge / before the next | 204 / 295 ps | 398 / 98 ps | 79 / 421 ps |
| latch window opens after the rising edge of `ckf` | 130 ps | 188 ps | 98 ps |
| latch window closes ahead of the next rising edge of `ckf` | 87 ps | 31 ps | 131 ps |
| CPU of the main run | 375 s | 448 s | 415 s |

The latches close ahead of the `ckf` edge, and the shift flops move a flop delay after
it. The tightest margins are the `clk250` sample, which is set by the divider delay and
not by this cell (at fast `clk250` falls only 79 ps after the `clk2g` edge that must still
see it high, and at slow 98 ps before the edge that must see it low), and the close of the
latch window at slow, 31 ps.

The window flop output `pb` and the static `p` stay within -0.043 to 1.306 V and -0.035 to
1.317 V in all six runs below. The rest of the cell does not meet the 1.32 V rating:

| Largest sg13_lv figure of the checked cells | tt | slow | fast |
|---|---|---|---|
| terminal pair, corner | 1.485 V (`xs02`) | 1.395 V (`xs02`) | 1.564 V (`xs02`) |
| junction, corner | -0.286 V | -0.256 V | -0.305 V |
| terminal pair, 2.625 V, 1.26 V, 105 C | 1.508 V (`xs02`) | 1.535 V (`xp5`) | 1.472 V (`xs02`) |
| junction, 2.625 V, 1.26 V, 105 C | -0.249 V | -0.301 V | -0.227 V |
| generated divider, 2.625 V, 1.26 V, 105 C (printed, not judged) | 1.459 V | 1.478 V | 1.436 V |

Every one of these is in the deserialiser. Its dynamic flops and clocked inverters have
stack and precharge nodes that clock edges push 0.2 to 0.25 V past a rail: the input stack
node of a shift flop (`s0_p`) for up to about 230 ps while `ckf` is high, the nmos stack
node of a word latch (`w1_n`) for as long as 2.5 ns after the latch closes, and `h` and
the flop outputs for up to about 250 ps after a clock edge. The static inverters overshoot
by a few tens of millivolts for under 15 ps. The converters and the input-stage copies
stay under the rating. See the failure note on terminal voltages.

The whole lane was run with this cell at slow (`signoff sim signoff/lane.toml lane --corner
slow`, schematic, the logic's codes). It gave no bit error in 520 and no error in the 96
bits of the two transistor deserialisers, 12.26 pJ a bit, and 1604.7 CPU s for the lane
transient (3.09 CPU s a bit). Its power-up stopped twice 19 ns in, with the temperature
NaN in a demultiplexer HBT (`xlane.xdm11.xqe6`), and held at the third attempt.
The same run at fast (`--corner fast`) powered up at its first attempt and gave no bit
error in 520, none in the 96 deserialised bits, 14.36 pJ a bit, and 1729.5 CPU s for the
lane transient (3.33 CPU s a bit).

The cell costs a third of the old one in simulation too. `make cmos-converter
CORNER=tt`, whose deck holds two `cmos_deser18`, fourteen input stages and `cmos_clkdiv`,
took 125 CPU s with the static cell (run folder `build/cmos/converter_tt_old`) and 44
CPU s with the dynamic one (`build/cmos/converter_tt`), with the same converter figures.

## err_subsampler

The error latch output is valid only while `ck0p > ck0n`. A CML latch that is
transparent in that half (the same phase as L2) holds each decision for a whole
125 ps. A CML flip-flop on the falling edge of the 2 GHz clock `ck2` keeps one
decision in four, a copy of the `cml2cmos` devices converts it, and a CMOS flop on
the falling edge of `clk250` keeps one in eight and launches `rx_err` with the
words. The HBT latches have 400 uA tails (four `vbn` units) and 750 ohm rppd
loads, for 300 mV a side at level D.

The flip-flop uses the falling edge of `ck2` because `clk250` falls one clock
converter and one divider delay after a rising edge of the same clock. Sampling
on the rising edge would make the converted decision change close to the `clk250`
edge that must capture it. Which of the word's 32 phase-0 decisions arrives is set
by the divider's power-up state and is found by the logic.

The testbench places the rising edge of `ck0` 80 ps ahead of the rising edge of
`ck2` (a quarter of the 8 GHz period plus two divider delays). If the hold latch
output changes some 20 ps after a rising edge of `ck0` (an estimate, not a
measured figure), the flip-flop samples it about 60 ps after a change and 65 ps
before the next one. A different phase between `ck0` and `ck2` in the lane moves
this window and has not been simulated.

## Testbench

`bench/cmos/bench.py` drives a 2 Gb/s PRBS7 stream and the 2 GHz clock at level D
from 50 ohm sources with 20 ps edges. The data changes 30 ps after each rising
clock edge, `ck2` (level K) lags the level D clock by 5 ps, and `ck0` (8 GHz,
level K) rises 80 ps before `ck2`. The error stream is a seeded random 8 Gb/s
pattern that changes a quarter period into each low half of `ck0`. Level K sits
one Vbe (0.85 V at 25 C, less 1.8 mV/K) below level D. `vbn` comes from one unit
device on a 100 uA source. The clock converter drives one deserialiser, seven
`cmos_deser18_input` copies, the divider and 100 fF of wire. `clk250` carries
150 fF for the other word registers, the logic clock tree and its wire, `clk125`
50 fF, and each output 5 fF.

The bench reads each word 2 ns after the falling edge of `clk250`, where the lane
reads it, and requires the words, in order, to match the sent stream at exactly one
offset. It requires
`rx_err` to match the error stream at exactly one lag (0 to 63 decisions) over all
words. It also checks the `clk2g` duty cycle (45 to 55%) and that `clk125` moves
with the rising edge of `clk250`. The first word after start-up is skipped because
it leaves before the first load of the word register. It prints the capture
margin of `din` at the falling edge of `clk2g` (see above), the margins of the
deserialiser's `clk250` sample and of its latch window, and the setup and hold of the
words at the rising edge of `clk250`. Twelve words take 6 to 7.5 CPU minutes
(`--words 5`, the least that gives four words to compare, about half of that). `--no-run` evaluates the waveforms already in
a run folder, and `--clock-source` drives `clk2g` from a 50 ohm source (200 ps
after `qdp/qdn`) instead of the converter, to check the CMOS blocks apart from it.

The bench judges terminal voltages on every sg13_lv device of the converters, the
deserialiser and its input-stage copies. Clock edges lift dynamic nodes past the supply,
so a cell on `vdd` alone is not safe by its supply. The main run saves every terminal node
of those cells, and after it the bench repeats 6 ns of the same deck at 2.625 V, 1.26 V
and 105 C with the corner's devices (run folder `stress`), enough for a word window to
close after the divider has started. Either run fails if any two terminals of a device are
more than 1.32 V apart at any time point, or if a drain or source junction is
forward-biased by more than 0.3 V. A node that was not saved is an error, and so is a
stress run in which no word window closed. The stress deck leaves out the error
subsampler, whose converter is a generated copy of `cml2cmos`, and keeps the divider to
clock the deserialiser. The divider is generated, so its largest terminal voltage is
printed but not judged here. `--no-stress` leaves the stress run out and says so.

Both decks carry `.option rshunt=1e9` for nodes between off transistors. When the operating
point fails, the bench runs the deck again from supplies ramped from zero under `uic`, with
a 1 mA bias kick for the first 0.2 ns, and says so (see the failure note on the bench's
operating point). At slow it always fails, because Newton meets the HBT temperature
limiter's NaN in the subsampler. After the ramp `clk2g` starts about 11 ns later, so a
ramped deck runs four words longer and both its waveforms and its terminal voltages are
measured from 16 ns later than a deck started from its operating point (see the failure
note on the bench's slow start).

`make cmos-converter` runs the clock converter from a 375 ohm source and the data
converter from a 600 ohm source, the load resistors of `cml_div2` and
`cml_demux12`, with 20 ps edges and 300 mV a side. Both start halfway between their
levels, because the gates settle to their input's mean with a 3 ns time constant
and a source that started at one level would leave an offset that decays through
the run. The clock converter carries eight deserialiser input stages, the
divider's input inverter and 100 fF on `clk2g`. Next to them a third converter is
fed from a `cml_div2` on a 4 GHz CML source and carries the lane's own `clk2g` load
(two `cmos_deser18`, six `cmos_deser18_input` and `cmos_clkdiv`). The clock and
data converters have their own supply sources, so the deck prints their currents.
It also prints the duty cycle of both clock outputs, delays, the capture margin at
`din`, the gate levels, the tail and the pair's headroom on the mirror's diode side,
and the lowest and mean collector current and lowest Vbe of every npn13G2 it finds
in the converter file (none in this one). The divider's operating point is its
metastable state, so the deck is retried with other first guesses for `vbn` when
the operating point fails. It takes about three CPU minutes.

`CMOS_STRESS=--stress` runs the deck at 2.625 V, 1.26 V and 105 C with the corner's
devices and fails if any two terminals of any sg13_lv device of the three
converters are more than 1.32 V apart. `--power-up` (by hand, `python3
bench/cmos/converter.py --power-up --corner CORNER --dir DIR`) starts the same deck
from zero instead of an operating point, as the lane does: supplies and the bias
current ramp over 1 ns under `uic` with gear, the sources stay static for 200 ns,
and the stimulus then runs in the same transient, paced by two isolated sine nodes
as in the lane bench. `--vcc` and `--vdd` move one supply, and `--cell` runs another
version of the converter for a comparison.

## Results

Schematic, full testbench with the clock converter (no followers) driving `clk2g`, twelve
words, `make cmos CORNER=...` (run folders `build/cmos/CORNER`). tt and fast solved their
operating point and compared eleven words after the first. Slow started from the supply
ramp and, with its longer record, compared twelve. The deserialiser's own figures and
the terminal voltages are in its section.

| Figure | tt | slow | fast |
|---|---|---|---|
| words match the sent stream at exactly one offset | yes (16) | yes (44) | yes (20) |
| `rx_err` lags that match every word | 20 only | 22 only | 19 only |
| `clk2g` duty cycle (45 to 55% required) | 48.8% | 48.7% | 48.6% |
| `clk250` duty cycle | 50.1% | 49.9% | 50.0% |
| converter delay, clock / data | 291 / 252 ps | 364 / 322 ps | 237 / 211 ps |
| converter current, `vcc` / `vdd`, each | 0.04 / 1.59 mA | 0.04 / 1.35 mA | 0.05 / 1.69 mA |
| `clk125` edges against `clk250` rising edges | -25 to -17 ps | -48 ps | -18 to -13 ps |
| `din` setup / hold at the falling edge of `clk2g` | 240 / 251 ps | 234 / 253 ps | 228 / 259 ps |

The logic captures on the rising edge of `clk250`, 2 ns after the launching edge, so
the outputs leave at least 1.23 ns of setup and 2.6 ns of hold, less the insertion
delay of the logic's clock tree.

## Open items

- The deserialiser fails the 1.32 V rating on its stack, precharge and dynamic output
  nodes at every corner (1.395 to 1.564 V, junctions to -0.305 V, table in its section),
  and `make cmos` fails on it. The lift of the window flop's output, 1.75 V at fast, is
  mended.
- The crossed case of ss devices at -40 C (`python3 bench/cmos/bench.py --corner
  slow_cold --words 5 --no-stress`, run folder `build/cmos/slow_cold`, schematic) now
  matches the words at one offset and reads `clk2g` at 51.1% duty cycle out of the
  converter (clock and data delays 337 and 292 ps, `din` setup and hold 241 and 238 ps).
  The word latch window opens 183 ps after the shift clock and closes 40 ps ahead of the
  next. The earlier 59.9% was recorded with the tree of ae5fe3c, whose `cml2cmos` was still the
  follower converter that starved its tail at -40 C (61.7% in its own deck, failure note
  on the crossed duty cycle), while the converter's deck had already run the rebuilt one. The case still
  fails: the deserialiser's terminal voltages (1.441 V on `xdes.xs02`, a junction at
  -0.302 V on `xdes.xs01`) and `rx_err`, which matches three slots (22, 37 and 43) of the
  error stream over the four words that this short run compares.
- A small static input, as during a power-up, makes the converter's first buffer stage
  contend, because its inverters' threshold does not follow the mirrors' balanced level
  (7 to 141 mV apart over the corners and slow_cold). With 15 mV the output comes out low
  at slow_cold. The lane bench's divider start covers it. See the failure note on the
  fast power-up, section The converter at a small input.
- The deserialiser's `clk250` sample has 79 ps at fast and 98 ps at slow, set by the
  divider's delay. At a condition where `clk250` falls on a falling edge of `clk2g`
  the words can slip by one bit.
- The error subsampler's CMOS flop samples the converted decision one clock
  converter and one divider delay after the `ck2` edge that made it, and those
  delays spread by about 400 ps over the corners against a 500 ps period. The
  margin has not been measured.
- The `ck0` to `ck2` phase is a testbench assumption until the lane runs.
- The full testbench was not run at the crossed cases. The converter's own deck
  ran at all eight of them (crossed corners page), and the terminal-voltage run at
  2.625 V, 1.26 V and 105 C. No mismatch was run; the converter's gate level
  depends on the match of three rhigh resistors and of `xm15` against `xm16`.

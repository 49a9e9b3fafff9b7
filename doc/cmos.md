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

Two npn13G2 followers take the level D inputs one Vbe down, and a 6-square rppd
(1.6 kohm) with a 300 uA sink from `vbn` drops them another 0.5 V, so the gates of
the sg13_lv pair sit near 1.0 V at tt (0.80 to 1.03 V at slow, 1.01 to 1.25 V at
fast, under the 1.32 V limit). An 8u x 8u cap_cmim across each shift resistor
carries the edges past the RC of the resistor and the gate load. The pair (w=10u,
400 uA tail from `vbn`) has a wide pmos mirror load (w=16u), and three inverters
(0.7u/2.8u, 3u/4u, 10u/22u) give the CMOS output.

The duty cycle of the clock converter is the hard part. The mirror amplifier's
rising and falling edges differ, and the difference grows at slow, where the
pair's common mode is lowest and `vdd` is 1.14 V. We widened the mirror to
16u to lower its diode's Vsg and keep the pair out of triode at slow, and skewed
the first and second inverters to centre the duty cycle. In the full testbench the
duty cycle is still 42.4% at fast and 46.7% at tt (slow in the results table), so
the converter misses its 45 to 55% range at fast. The converters also carry the whole `clk2g` net (about
250 fF), so the output stage is large even though the eight data converters drive
a single inverter each.

At tt a converter draws 0.63 mA of `vcc` and 0.89 mA of `vdd`, the mean of the
clock and data converters in the testbench, so the nine converters take about
5.7 mA of `vcc` and 8 mA of `vdd`. The `vdd` figure is above the few mA we aimed
at, mostly the 400 uA tail and the large output stage.

## Clocks

`cmos_clkdiv` is a synchronous 4-bit binary counter on the rising edge of
`clk2g`. Every one of its 16 states is legal, so it needs no reset and starts
counting from whatever state it powers up in. `clk250` is bit 2, and bit 3
toggles on the count where bit 2 rises, so `clk125` changes on the same `clk2g`
edge as each rising edge of `clk250`. Both leave through identical flops and
identical two-inverter buffers. The toggle conditions of bits 2 and 3 are decoded
one count early and registered, so that no path between flops holds more than
one gate. A first cut decoded them in the same cycle (flop, nand, inverter and
xor), and at slow its `clk125` edges wandered by up to 125 ps from count to count,
a sign of that path running into the 500 ps period.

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
close to the rising edge of `clk2g` (from 5 ps before to 3 ps after it at tt,
where the clock converter is 38 ps slower than the data converter because it
drives the whole `clk2g` net). The shift register therefore samples on the falling edge of `clk2g`, in the
middle of the 500 ps bit, which leaves about 230 ps either way for the spread of
the converters.

## cmos_deser18

Each input goes through one inverter: `din` into a 0.5u inverter that feeds the
first flop, `clk2g` into a 3u inverter whose rising output (the falling edge of
`clk2g`) clocks every flop of the shift side. The shift register has eight
stages. A word register of eight flops on the same clock takes the shift register
once every eight cycles through a transmission-gate mux, so that transfer is an
ordinary flop-to-flop path with no race. Its load select comes from `clk250`: two flops on
the shift clock see `clk250` fall, and a third registers the select so that the
mux and the word register get a whole cycle. The output register (eight flops on
the falling edge of `clk250`, after one 1u inverter) then reads a word register
that has been still for at least 2.5 ns, and a 1u inverter on each output drives
the route to the logic. Word flop `i` takes shift stage `7 - i`, so `q0` holds the
oldest bit. The flops are static transmission-gate master-slave flops with 0.3u
keepers.

We sample `clk250` on the falling edge of `clk2g` because it changes one divider
delay (about 340 ps at fast to 600 ps at slow) after a rising edge, which keeps it
clear of the sampling edge at every corner.

`cmos_deser18_input` contains exactly the two input inverters. Their outputs carry
cparasitic loads for the fan-out that is missing (2 fF on the data side, 60 fF on
the clock side for the nineteen flop clock inverters and the clock wire).

| Delay, falling edge of `clk250` to `q0`..`q7` | tt | slow | fast |
|---|---|---|---|
| minimum (ps) | 322 | none | 227 |
| maximum (ps) | 323 | none | 228 |

The logic captures on the rising edge of `clk250`, 2 ns after the launching
edge, so at tt these outputs leave about 1.7 ns of setup and 2.3 ns of hold
margin, less the insertion delay of the logic's clock tree.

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

The bench reads each word 1 ns after the falling edge of `clk250` and requires
the words, in order, to match the sent stream at exactly one offset. It requires
`rx_err` to match the error stream at exactly one lag (0 to 63 decisions) over all
words. It also checks the `clk2g` duty cycle (45 to 55%) and that `clk125` moves
with the rising edge of `clk250`. The first word after start-up is skipped because
it leaves before the first load of the word register. Twelve words take about 18
CPU minutes at tt. `--no-run` evaluates the waveforms already in a run folder, and
`--clock-source` drives `clk2g` from a 50 ohm source (200 ps after `qdp/qdn`)
instead of the converter, to check the CMOS blocks apart from it.

## Results

Schematic, full testbench with the clock converter driving `clk2g`, run folders
`build/cmos/tt`, `build/cmos/slow` and `build/cmos/fast`.

| Figure | tt | slow | fast |
|---|---|---|---|
| words compared, after the first | 12 | none | 12 |
| words match the sent stream at exactly one offset | yes | no (outputs never move) | yes |
| `rx_err` matches exactly one lag (decisions) | yes (12) | not measured | yes (11) |
| `clk2g` duty cycle (45 to 55% required) | 46.7% | 57.2% (fails) | 42.4% (fails) |
| `clk250` duty cycle | 50.2% | not measured | 50.1% |
| converter delay, clock / data | 288 / 250 ps | not measured | 252 / 223 ps |
| converter current, `vcc` / `vdd` | 0.63 / 0.89 mA | not measured | 0.65 / 0.98 mA |
| `clk125` edges against `clk250` rising edges | -30 to -22 ps | fails (toggles at 250 MHz) | -21 to -17 ps |
| CPU | 1102 s | not printed (the bench stopped at the delay check) | 1301 s |

The final version fails at slow. There `clk2g` comes out of the converter at
57.2% duty cycle with its low level at 0.09 V, `clk125` toggles as often as
`clk250`, and the deserialiser outputs never move. The cause has not been found
yet. The previous version of the deserialiser and divider (smaller `clk2g` input
inverter, same-cycle toggle decode) did work at slow with this converter: 12 words
matched, `rx_err` matched lag 14, and the delay from `clk250` to `q0`..`q7` was
452 to 455 ps. The `clk2g` duty cycle also misses its range at fast. The slot that `rx_err` carries moves by a decision between
corners, which the logic's slot search absorbs.

## Open items

- The slow corner of the final version, described above. The next run is
  `bench.py --corner slow --clock-source`, which separates the CMOS blocks from
  the clock converter, with the flop clock nodes saved.
- The clock converter's duty cycle spreads by about 12% between slow and fast. A
  converter with a symmetric output stage (both edges driven by mirrored
  currents) or a duty-cycle corrector after it is the next step.
- The error subsampler's CMOS flop samples the converted decision one clock
  converter and one divider delay after the `ck2` edge that made it, and those
  delays spread by about 400 ps over the corners against a 500 ps period. The
  testbench passes at tt and fast, but the margin has not been measured. A fix is
  a local 2 GHz CMOS clock in the subsampler with the same load-select scheme as
  the deserialiser, which needs a converter that takes `ck2` at level K.
- The `ck0` to `ck2` phase is a testbench assumption until the lane runs.
- No mismatch or crossed supply and temperature runs were made.

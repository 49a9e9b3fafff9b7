# Crossed corners

The locked corners move everything together. Slow puts ss devices, wcs resistors, capacitors and HBTs, 105 C and the low supplies into one case, and fast puts ff devices, bcs passives, -40 C and the high supplies into another. The specification's ranges allow any mix of these, and a block can be worst at a mix that neither locked corner reaches. Before the corners are taken as closed, each block's shortest bench is run once at four crossed cases. These runs are a make target outside CI. The crossed cases are not sign-off corners, and the locked corner list and its rows are unchanged.

## Cases

| Case | MOS | HBT | Resistors and capacitors | Temperature | vdd | vcc |
|---|---|---|---|---|---|---|
| `slow_cold` | ss | wcs | wcs | -40 C | 1.14 V | 2.375 V |
| `fast_hot_low` | ff | bcs | bcs | 105 C | 1.14 V | 2.375 V |
| `fast_passives_wcs` | ff | bcs | wcs | 25 C | 1.2 V | 2.5 V |
| `slow_passives_bcs` | ss | wcs | bcs | 25 C | 1.2 V | 2.5 V |
| `slow_vcc_high_vdd_low` | ss | wcs | wcs | 105 C | 1.14 V | 2.625 V |
| `slow_vcc_low_vdd_high` | ss | wcs | wcs | 105 C | 1.26 V | 2.375 V |
| `fast_vcc_high_vdd_low` | ff | bcs | bcs | -40 C | 1.14 V | 2.625 V |
| `fast_vcc_low_vdd_high` | ff | bcs | bcs | -40 C | 1.26 V | 2.375 V |

The two passive cases run at 25 C and the nominal supplies. They are there to separate the passives from the transistors, and the temperature end that hurts differs from block to block (cold for tail headroom and the converter's gates, hot for Vce and the tap pairs). Both temperature ends are already taken with skewed devices by the first two cases, so we keep the passive cases at room temperature rather than pick an end that suits some blocks and not others.

The last four cases split the supplies. Each supply moves by its own 5%, so a block fed from both can see `vcc` at one end while `vdd` is at the other, which neither locked corner nor the first four cases reach. They keep the devices, passives and temperature of the slow and fast corners.

The cases are defined in `kit.CROSSED` (`bench/kit.py`), each as a locked corner plus the settings it moves, and `kit.corner_settings` returns them by name like a locked corner. Every block bench that takes `--corner` therefore accepts a case name (for example `python3 bench/dfe/latch.py --corner slow_cold`), and `bench/ctle_op.py` takes `--case` for one case instead of its own table. At the locked corners the benches behave as before.

## Running

`make crossed` runs `bench/crossed.py`, which calls each block's bench once at each case, one ngspice run at a time, with run folders `build/crossed/CASE/BLOCK/` (the bench's own output is kept there as `bench.out`). The results are collected in `build/crossed/results.json` and `build/crossed/table.md`, and `make crossed-table` prints the table again. `make crossed CROSSED_BLOCKS="latch pulse"` runs a subset and keeps the stored results of the others. Every result is judged against the limit that the bench's own page holds it to at the locked corners:

| Block | Bench | Limit |
|---|---|---|
| `rx_input` | `bench/input.sp` through `bench/kit.py`, return loss to 8 GHz | at least 8 dB (the specification's row) |
| `ctle1`, `ctle2` | `bench/ctle_op.py`, operating point idle and at full input, codes 7 | HBT Vce 0.3 to 1.5 V, tail nodes 0.25 to 1.2 V |
| `ctle1`, `ctle2` | `bench/ctle_ac.py`, all 64 code pairs | boost at 8 GHz at least 14 dB at codes 7, 7, bandwidth at least 12 GHz at every pair, ctle1 DC gain -6 to 0 dB |
| `cml_latch` | `bench/dfe/latch.py`, clock-to-Q at 8 GHz | at most 15 ps |
| `dfe_core` | `bench/dfe/pulse.py`, isolated pulse | each tap subtracts exactly 1, 2 and 3 UI after its bit, every L1 decision right |
| `err_latch` | `bench/dfe/errlevel.py`, four tap and threshold code pairs set from the case's own levels (DFE page, Error decisions) | with both codes on, no error one after a one and every one after a zero; all ones for the other pairs; every margin positive |
| `bias` | `bench/dac/run.py bias`, operating point and start-up | every reference within 50% of nominal, vcc under 3 mA, vdd under 2 mA |
| `idac` | `bench/dac/run.py idac`, code sweeps, compliance and step | worst DNL under 1 LSB, every lv switch node under 1.32 V |
| `lvl_shift` | `bench/dac/run.py lvl_shift` | both outputs within 5% of each rail |
| `cml2cmos` | `bench/cmos/converter.py`, clock and data converters with the `clk2g` load | `clk2g` duty 45 to 55%, positive setup and hold at `din`, pair gates under 1.32 V |
| `clk_buffer`, `cml_div2`, `cml_demux12` | `bench/clocks/clocktree.py`, 88 bits a phase | every compared bit of both phases in order at one offset |
| `dfe_core` (h1 loop) | `bench/dfe/h1loop.py` | loop at most 56.25 ps with no wrong decision |

Some decks that hold `dfe_core` find no operating point by Newton, gmin or source stepping at the crossed cases (ss devices at 25 C). The block benches then run such a deck again from a power-up from zero under `uic`, which is how the lane bench starts (`run_from_power_up` in `bench/lanebase.py`), and print a line saying so. The supplies and the bench's current sources ramp up from zero, and every other bench source referred to ground is scaled by `v(vcc)/vcc` so that it follows the ramp. The deck's own stimulus starts 6 us later, once the bias has settled. After that point the transient keeps the deck's own largest step (breakpoints every 0.25 ps in the DFE decks), and the vectors are read on the deck's own time axis. A DC sweep (the summer gain decks of the h1 loop bench) becomes a ramp of its source after the power-up, one 2 mV step every 2 ns, read at the end of each step. The CTLE operating points are read at the end of a power-up run with gear integration, and every probe must have moved by less than 0.1 mV over the last microsecond. The AC table takes the node voltages at the end of a power-up at codes 0, 0 as the seed for its Newton runs. A deck whose operating point Newton finds runs exactly as before. `bench/ctle_op.py`, `bench/ctle_ac.py` and the DFE benches also take `--power-up`, which uses the power-up start at any corner so that the two starts can be compared.

The two starts agree where both work. At tt, `python3 bench/dfe/pulse.py --corner tt` prints the same tap windows and decisions with and without `--power-up` (22.5 and 68.8 CPU s). `python3 bench/ctle_op.py --case tt` prints the same 19 probes at all four drives to the printed digits either way. `python3 bench/ctle_ac.py --corner tt --power-up` gives a table within 1e-4 of the Newton-seeded one in relative terms, with the same printed figures. Newton-started runs did not move when the power-up start was added. `python3 bench/ctle_ac.py --corner tt` and `python3 bench/dfe/pulse.py --corner tt` printed identical figures before and after the change, and the AC table file is identical to the bit. The power-up start costs about three times the CPU of a Newton start (pulse 63 CPU s against 22, the error decisions 274 against 82 to 114).

The h1 loop is the longest of these (about 5 CPU minutes at slow), and the clock tree takes 6 to 10 minutes a case. The error-decision bench is the shortest that shows the error latch reading the summer after the taps. For the DACs the whole bench of each cell is short, so it runs as it is.

## Results

All figures are from the schematic, made by `make crossed` with run folders `build/crossed/CASE/BLOCK`.

| Block | Bench | `slow_cold` | `fast_hot_low` | `fast_passives_wcs` | `slow_passives_bcs` |
|---|---|---|---|---|---|
| `rx_input` | return loss | pass, 12.22 dB | pass, 13.78 dB | pass, 12.29 dB | pass, 13.66 dB |
| `ctle1`, `ctle2` | operating point | pass, Vce 0.697 to 1.297 V, tails 0.409 to 0.746 V | pass, Vce 0.620 to 1.153 V, tails 0.628 to 0.946 V | pass, Vce 0.597 to 1.234 V, tails 0.557 to 1.030 V | pass, Vce 0.690 to 1.280 V, tails 0.636 to 1.092 V (power-up) |
| `ctle1`, `ctle2` | AC table | pass, boost 8.0 to 19.7 dB, bandwidth at least 24.4 GHz, ctle1 -5.36 to -5.29 dB | pass, boost 7.0 to 17.2 dB, bandwidth at least 32.6 GHz, ctle1 -5.82 to -5.76 dB | pass, boost 8.4 to 20.4 dB, bandwidth at least 25.0 GHz, ctle1 -5.35 to -5.27 dB | pass, boost 7.0 to 17.2 dB, bandwidth at least 28.0 GHz, ctle1 -5.89 to -5.83 dB (power-up seed) |
| `cml_latch` | clock-to-Q | pass, 9.03 ps, 354 mV | pass, 7.42 ps, 334 mV | pass, 7.38 ps, 383 mV | pass, 8.92 ps, 321 mV |
| `dfe_core` | isolated pulse | pass | pass | pass | pass (power-up) |
| `err_latch` | error decisions | pass, h1 58, dLev 10, 0/7 (17.2 mV) and 4/4 (14.4 mV) | fail, h1 49, dLev 14, 6/7 (14.8 mV) and 4/4 (16.3 mV) | pass, h1 55, dLev 13, 0/7 (17.8 mV) and 4/4 (12.5 mV) | pass, h1 55, dLev 12, 0/7 (19.9 mV) and 4/4 (12.3 mV) (power-up) |
| `bias` | operating point, start-up | pass, `ir_t1_0` 63.61 uA, `ir_tr0` 22.64 uA, vcc 607 uA, settled by 225 ns | pass, 63.84 uA, 44.53 uA, 719 uA, 202 ns | pass, 63.95 uA, 28.98 uA, 642 uA, 204 ns | pass, 63.71 uA, 35.26 uA, 671 uA, 200 ns |
| `idac` | transfer, compliance, step | pass, DNL 0.017 LSB, INL 0.27 LSB, highest node 0.85 V | pass, 0.053 LSB, 0.49 LSB, 0.88 V | pass, 0.052 LSB, 0.47 LSB, 0.81 V | pass, 0.031 LSB, 0.38 LSB, 0.91 V |
| `lvl_shift` | rail to rail | pass, delays 735 to 954 ps | pass, 644 to 884 ps | pass, 536 to 722 ps | pass, 724 to 964 ps |
| `cml2cmos` | converters | pass, duty 52.4%, setup / hold 231 / 250 ps, gates 0.772 to 0.976 V | pass, duty 48.1%, 222 / 261 ps, gates 0.840 to 1.049 V | pass, duty 49.0%, 230 / 269 ps, gates 0.815 to 1.022 V | pass, duty 49.0%, 226 / 262 ps, gates 0.891 to 1.101 V |
| `clk_buffer`, `cml_div2`, `cml_demux12` | clock tree | pass, 76 bits a phase, k0 edges 11.2 ps, phase-0 hold 22.3 ps, phase-1 setup 38.8 ps | pass, 76 bits, 9.5 ps, 23.9 ps, 37.4 ps | pass, 76 bits, 10.3 ps, 23.4 ps, 37.6 ps | pass, 72 bits, 11.6 ps, 22.8 ps, 38.4 ps |
| `dfe_core` | h1 loop | fail, 75.2 ps, 6 wrong decisions, phase 0 to 1 not timed | fail, 97.6 ps, no wrong decision | fail, 81.2 ps, 6 wrong decisions, phase 0 to 1 not timed | fail, 80.0 ps, no wrong decision (power-up) |

In the last two columns the rows of the CTLE, the isolated pulse, the error decisions and the h1 loop come from a later run on a later tree, with the power-up start (`make crossed CROSSED_BLOCKS="ctle_op ctle_ac h1loop pulse errlevel" CROSSED_CASES="slow_passives_bcs fast_passives_wcs"`, run as two make runs side by side). "Power-up" marks a case where every deck of the bench ran from a power-up because Newton found no operating point. At fast_passives_wcs every deck converged by Newton in that run, including the two decks that had failed before. The first two columns of those rows were not run again.

At the split-supply cases the bias, DAC, level-shifter, isolated-pulse and error-decision benches were run by `make crossed CROSSED_BLOCKS="bias idac lvl_shift pulse errlevel" CROSSED_CASES="slow_vcc_high_vdd_low slow_vcc_low_vdd_high fast_vcc_high_vdd_low fast_vcc_low_vdd_high"` (schematic, run folders `build/crossed/CASE/BLOCK`). Every deck found its operating point by Newton.

| Block | `slow_vcc_high_vdd_low` | `slow_vcc_low_vdd_high` | `fast_vcc_high_vdd_low` | `fast_vcc_low_vdd_high` |
|---|---|---|---|---|
| `bias` | pass, `ir_t1_0` 63.79 uA, `ir_tr0` 36.73 uA, vcc 679 uA, settled by 199 ns | pass, 63.52 uA, 36.55 uA, 677 uA, 208 ns | pass, 64.03 uA, 27.45 uA, 634 uA, 203 ns | pass, 63.87 uA, 27.38 uA, 633 uA, 204 ns |
| `idac` | pass, DNL 0.029 LSB, INL 0.38 LSB, highest node 0.99 V | pass, 0.044 LSB, 0.43 LSB, 0.99 V | pass, 0.048 LSB, 0.45 LSB, 0.75 V | pass, 0.050 LSB, 0.46 LSB, 0.75 V |
| `lvl_shift` | pass, delays 942 to 1190 ps | pass, 810 to 1114 ps | pass, 475 to 638 ps | pass, 442 to 622 ps |
| `dfe_core`, isolated pulse | pass | pass | pass | pass |
| `err_latch`, error decisions | fail, h1 59, dLev 7, 6/7 (14.2 mV) and 4/4 (19.4 mV) | fail, h1 58, dLev 7, 6/7 (12.3 mV) and 4/4 (19.9 mV) | pass, h1 50, dLev 18, 0/7 (14.9 mV) and 4/4 (16.4 mV) | pass, h1 49, dLev 18, 0/7 (13.1 mV) and 4/4 (16.7 mV) |

The vbn and vbnh references read 0.713 and 1.176 V at the slow cases and 0.556 and 1.043 V at the fast ones. The idac's h1 full scale reads 957.4 to 993.8 uA.

The converter's bench has also run at the split-supply cases (`make crossed CROSSED_BLOCKS=converter`, which also produced the converter row above, run folders `build/crossed/CASE/converter`). The duty cycle of the converter driven from `cml_div2` with the lane's `clk2g` load is given beside the bench's own figure.

| Case | `clk2g` duty, 375 ohm source / from `cml_div2` | setup / hold at `din` | delay clock / data | pair gates | result |
|---|---|---|---|---|---|
| `slow_vcc_high_vdd_low` | 49.7% / 52.0% | 225 / 269 ps | 365 / 338 ps | 0.843 to 1.053 V | pass |
| `slow_vcc_low_vdd_high` | 49.2% / 50.8% | 236 / 264 ps | 329 / 296 ps | 0.887 to 1.099 V | pass |
| `fast_vcc_high_vdd_low` | 49.2% / 49.9% | 227 / 264 ps | 271 / 246 ps | 0.819 to 1.023 V | pass |
| `fast_vcc_low_vdd_high` | 49.2% / 49.5% | 219 / 266 ps | 240 / 224 ps | 0.873 to 1.078 V | pass |

At the first four cases the converter driven from `cml_div2` read 54.4% (slow_cold), 48.7%, 49.7% and 51.5%.

The k0 edges are the worse single-ended 20-80% edge of the I buffer, and the setup and hold figures are those of the first demultiplexer stage, the tight sides at the locked corners. The boost range is given from codes 0, 0 to codes 7, 7. The lower end of the plan's 6 to 14 dB range is not met at the locked corners either (7.3 dB at fast), and the budget's code search never asks for less, so it is not held here. The slow_cold operating point agrees with the front-end page's own slow, -40 C row (0.70 to 1.30 V and 0.41 to 0.75 V).

## Failures

### Clock converter duty cycle

The first run missed the `clk2g` duty cycle at slow_cold (61.7%), fast_hot_low (43.7%) and fast_passives_wcs (44.3%), and a split-supply case found later (ss, 105 C, `vcc` 2.625 V, `vdd` 1.14 V) gave no clock at all. The converter was rebuilt with its gate level set from `vdd` and two cross-coupled mirror amplifiers, and it now passes at all eight cases (tables above). At slow_cold the pair's tail still falls to 0.135 V at its lowest, and the converter driven from `cml_div2` reads 54.4% there, the closest figure to the limit. See the failure notes on the crossed duty cycle, on split supplies, on the single mirror's duty cycle and on long runs.

### No operating point with `dfe_core` at 25 C

At slow_passives_bcs ngspice found no operating point by Newton, gmin or source stepping for any deck that holds `dfe_core`, so the CTLE operating point and AC table (whose load is `dfe_core`), the isolated pulse, the error decisions and the h1 loop gave no figure there. The trigger is the ss MOS models near room temperature. The benches now run such a deck from a power-up from zero (see Running), and every one of them gives a figure at that case. The CTLE operating point, the AC table and the isolated pulse pass. The error decisions and the h1 loop miss their limits there, in the same way as at other corners (below). See the failure note on the operating point of `dfe_core` with ss or ff devices at 25 C.

### Error decisions at fixed codes

The error-decision bench used to hold h1 at 25 and dLev at 22 codes at every case. The summer levels move with the corner while the DAC steps do not, so those codes put the threshold above every one at 105 C with ss devices, under every one at -40 C with ff devices, and above the ones after a zero at 25 C, and the bench missed at all six cases run and at the locked slow and fast corners. That was a defect of the bench, not of the error latch. The bench now sets both codes at each case from the case's own summer gain, h1 step, threshold line and summer levels, by the rule on the DFE page (section Error decisions), and prints the margin of each decision class at the summer input. The error-decision rows above give the codes, then the error ones after a one with both codes on and the error ones after a zero with h1 at zero, each with its margin.

These rows were run with the bench called directly at each case, one run at a time (`python3 bench/dfe/errlevel.py --corner CASE --dir build/crossed/CASE/errlevel`, schematic), because the judge in `bench/crossed.py` still expects the fixed pairs and rejects the new table. Every deck found its operating point by Newton except at slow_passives_bcs, where every deck ran from a power-up.

The bench passes at slow_cold and at the three other cases with ff devices. Every case at 105 C misses in the same way as the locked slow corner, whatever the devices: six of the seven ones after a one read as error ones although they lie 12 to 14 mV under the DC threshold line (fast_hot_low, both slow split-supply cases). At slow_passives_bcs an earlier tree chose dLev 11, and with both codes on the error latch was still undecided half a UI after the clock at bit 31, a one after a one 13 mV under the threshold line. On 25e4e46's circuits the same case chose dLev 12 and passed (below). So hot, the clocked error latch decides well below its preamplifier's DC balance point, while at -40 C it does not. At slow the cause was measured: the bench's operating point leaves the whole latch tail in one track device, which stays 4 to 6 K warmer than its partner over the judged bits, and the latch remembers its previous decision by about 11 mV at the summer input. Six of the seven misses follow an error one. See the failure note on the error latch's decision point when hot.

For that work the error-decision bench ran again at three cases on 25e4e46's circuits, with no circuit changed (`make crossed CROSSED_BLOCKS=errlevel CROSSED_CASES="fast_hot_low slow_cold slow_passives_bcs"`, schematic, run folders `build/crossed/CASE/errlevel`). Their cells in the table above come from that run. fast_hot_low misses as before (6/7, 14.8 mV under the line), slow_cold passes as before, and slow_passives_bcs now passes at dLev 12 with 19.9 and 12.3 mV, every deck from a power-up (322 CPU s). The split-supply cases were not run again.

### h1 loop

The h1 loop misses its 56.25 ps at every crossed case where it ran. At slow_cold it reads 75.2 ps with 6 wrong decisions, and the loop from phase 0 to phase 1 could not be timed because no right decision flipped the h1 pair. This is the slow corner's open failure (67.0 ps there) made worse by the cold, and the L1 tails are known to sit under their floor at 2.375 V and -40 C. At fast_hot_low it reads 97.6 ps with no wrong decision. The whole figure comes from one bit (16) from phase 1 to phase 0, whose h1 share took 120 ps to settle within 5% at both duty cycles, while phase 0 to phase 1 gives 38.9 to 44.2 ps. That looks like the tt figure from phase 1 to 0 (80.6 ps from one bit, no wrong decision), which the DFE page takes to be a limit of the method more than of the loop. Its cause was not found here. At slow_cold the proposed fix is the speculative first tap that the DFE page names, which waits for a review of the plan. The fast_hot_low figure first needs the h1 share of bit 16 read from the waveforms, to tell the method from the loop. At the two passive cases, now run, it misses as well. At slow_passives_bcs it reads 80.0 ps with no wrong decision, from bit 24 from phase 1 to phase 0, whose summer took 98 ps to settle to 95%, while phase 0 to phase 1 gives 47.8 to 53.3 ps. That is the tt kind of figure again. At fast_passives_wcs it reads 81.2 ps with 6 wrong decisions, and phase 0 to phase 1 could not be timed at either duty cycle, as at slow_cold. See the failure note on the h1 loop at the crossed cases.

## Not covered

These runs use no mismatch. Each bench ran once at each crossed case. The summer range, the gains table, the headroom bench and the full CMOS back end testbench were not run at the crossed cases, because they are longer than one bench a block or repeat what a shorter bench shows. At the split-supply cases the CTLE benches, the latch, the clock tree and the h1 loop were not run, since their blocks are fed from `vcc` alone. The first four cases were not run again on the present tree, except the CTLE, pulse, error-decision and h1-loop benches at the two passive cases.

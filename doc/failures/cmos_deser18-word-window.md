# cmos_deser18: the word latch window of the dynamic deserialiser

The dynamic deserialiser copies its shift register into eight static latches once a word. Four placements of that window failed before the one that is in the cell now. All runs are schematic, `python3 bench/cmos/bench.py --corner CORNER --words 5 --no-stress` (run folders `build/cmos/CORNER`) and copies of its deck with the internal nodes saved (`build/dbg_CORNER`), by hand.

1. **Transmission-gate latches, window from a flop on the shift clock to one on the opposite edge.** No output moved at tt. The window ran on into the half period where the shift flop outputs float, and the gates shared the flops' charge with the latch nodes: `r7` fell from 1.13 V to 0.47 V and the latch node reached 0.37 V. The enable nor also lifted the floating output of the second flop by 0.4 V through its gate capacitance, so the enable peaked at 0.7 V. The latches now read the flops through the gates of clocked inverters, and the enables come from a small nand and two inverters.
2. **Window while `ckd` is high, one cycle later.** Words came out at tt but changed 1.1 ns after `clk250` fell, and at slow no output moved. There `ckd` is high for about 230 ps and the enable path took about 200 ps of it, so the enable reached 0.95 V for a moment and no latch was written.
3. **Window from the rise of `p` (shift clock) to the fall of `h` (opposite edge), all flops on `ckd`.** Words were recovered at tt, slow (twelve words each) and fast (five words), but the latches closed 11 ps (tt) and 162 ps (slow) after the next edge of the shift clock, about when the shift flops move 150 ps after it at slow. That was a race that the runs happened to win.
4. **Window while `ckd` is low, shift register on a clock two inverters later.** The closing edge was safe, but at slow everything had to happen within the 210 ps that `ckd` is low. The three-high nor that made the enable rose at 3 mV/ps and peaked at 0.62 to 0.83 V, and no word matched the stream at slow (`data offsets []`). A flop output that drove the nor also rose 0.3 V while the nor switched.

5. **Static inverters on `p` and `h` ahead of a nor.** A deck of the fast corner with every node saved (`build/overshoot/fast`) showed the floating output of `p` lifted to 1.75 V by the nand on it, so both flop outputs were given small inverters and the nand became a nor of them. At slow no output moved in the window of the measurement (`no output edge follows the clock`, twelve words, run folder `build/cmos/slow`), and `q1` to `q5` never rose, although a shorter deck showed full enable pulses. The cause was not found in the time left, so this step was taken back and the overshoot stays open.

## Fix

The window of attempt 3 stays, and the shift register is clocked two inverters behind `ckd` (attempt 4's clock), so its outputs move about two gate delays and one flop delay after the latches have shut. The latches are open for close to half a period, which is long enough at slow, and the window still opens only after the cycle's shift. See the deserialiser section of the CMOS back end document for the margins.

# cmos_deser18: the word latch window of the dynamic deserialiser

The dynamic deserialiser copies its shift register into eight static latches once a word. Four placements of that window failed before the one that is in the cell now. All runs are schematic, `python3 bench/cmos/bench.py --corner CORNER --words 5 --no-stress` (run folders `build/cmos/CORNER`) and copies of its deck with the internal nodes saved (`build/dbg_CORNER`), by hand.

1. **Transmission-gate latches, window from a flop on the shift clock to one on the opposite edge.** No output moved at tt. The window ran on into the half period where the shift flop outputs float, and the gates shared the flops' charge with the latch nodes: `r7` fell from 1.13 V to 0.47 V and the latch node reached 0.37 V. The enable nor also lifted the floating output of the second flop by 0.4 V through its gate capacitance, so the enable peaked at 0.7 V. The latches now read the flops through the gates of clocked inverters, and the enables come from a small nand and two inverters.
2. **Window while `ckd` is high, one cycle later.** Words came out at tt but changed 1.1 ns after `clk250` fell, and at slow no output moved. There `ckd` is high for about 230 ps and the enable path took about 200 ps of it, so the enable reached 0.95 V for a moment and no latch was written.
3. **Window from the rise of `p` (shift clock) to the fall of `h` (opposite edge), all flops on `ckd`.** Words were recovered at tt, slow (twelve words each) and fast (five words), but the latches closed 11 ps (tt) and 162 ps (slow) after the next edge of the shift clock, about when the shift flops move 150 ps after it at slow. That was a race that the runs happened to win.
4. **Window while `ckd` is low, shift register on a clock two inverters later.** The closing edge was safe, but at slow everything had to happen within the 210 ps that `ckd` is low. The three-high nor that made the enable rose at 3 mV/ps and peaked at 0.62 to 0.83 V, and no word matched the stream at slow (`data offsets []`). A flop output that drove the nor also rose 0.3 V while the nor switched.

5. **Static inverters on `p` and `h` ahead of a nor.** A deck of the fast corner with every node saved (`build/overshoot/fast`) showed the floating output of `p` lifted to 1.75 V by the nand on it, so both flop outputs were given small inverters and the nand became a nor of them. At slow no output moved in the window of the measurement (`no output edge follows the clock`, twelve words, run folder `build/cmos/slow`), and `q1` to `q5` never rose, although a shorter deck showed full enable pulses. The cause was not found in the time left, so this step was taken back and the overshoot stays open.

6. **The crossed case of ss devices at -40 C.** With the landed converter `clk2g` comes out at 59.9% duty cycle there, so `ckd` is high for only 218 ps. `p` rose 111 ps into that half and the input stage of `h` (0.4u nmos pair) took `h_a` down only to 0.45 V before `ckd` fell, so `h` took its edge a whole period later (803 ps after the rising `ckd` edge, against 496 ps in the one window where `h_a` got lower) and the window closed 398 ps after the next shift edge (`python3 bench/cmos/bench.py --corner slow_cold --words 5 --no-stress`, run folder `build/cmos/slow_cold`, read from the saved deserialiser nodes; the run after the fix below was written to the same folder). With `clk2g` from a 50% bench source (`--clock-source`, `build/cmos/slow_cold_source`) the same cell recovered the words. A 1.6u output pmos in `p` and a 1u input pair in `h` now close the window 125 ps ahead of the shift edge at slow_cold. The enable is then high for only 160 ps, and the latches of `q1`, `q3` and `q5`, which drive the large output inverter directly, stop part way (6 wrong bits in 32, no offset). With the reworked converter in a trial copy (51.1% duty, by hand) the case recovered the words. The clocked inverters of those four latches are now 1.4u/0.7u and their output inverters 0.45u/1.0u, and the case recovers the words with the landed converter too (yes (offset 16), run folder `build/cmos/slow_cold`).

The window of attempt 3 stays, and the shift register is clocked two inverters behind `ckd` (attempt 4's clock), so its outputs move about two gate delays and one flop delay after the latches have shut. The latches are open for close to half a period, which is long enough at slow, and the window still opens only after the cycle's shift. See the deserialiser section of the CMOS back end document for the margins.

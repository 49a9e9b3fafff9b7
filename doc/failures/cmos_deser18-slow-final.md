# cmos_deser18 and cmos_clkdiv: final version dead at slow

With the registered load select in the deserialiser (its `clk2g` input inverter grown to 3u/6.6u) and the registered toggle decode in the divider, the full testbench passed at tt and fast but failed at slow. There `clk2g` arrived with 57.2% duty cycle, `clk125` toggled at the `clk250` rate, and no deserialiser output moved.

Two causes were found, one behind the other, and a third is still open, with standalone decks of the divider and the deserialiser (clean 2 GHz clock) and with the full testbench at slow, internal nodes saved:

1. The divider's decode of bit 3 settled after the next clock edge (`doc/failures/cmos_clkdiv-slow-decode.md`). The divider is now a Johnson counter and counts at slow.
2. In the deserialiser the load-select flop drove the sixteen mux gates through its own 0.8u/1.6u output inverter. At slow, behind the converter's clock (`ckd` rising to only 0.96 V), `load` rose 427 ps after its clock edge, 73 ps ahead of the edge that should capture, and every word came out zero. The flop now drives one inverter, and two 2u/4.4u inverters drive `load` and `loadn`.
3. `clk250` falls about 130 ps after a rising edge of `clk2g` at slow, and the sync flop sampled it at the next falling edge: in the saved run its master node crossed mid-level 14 ps after its clock input did, a near-metastable capture. With the select buffered and the second inverter on `clk250` removed, one word in four was still a repeat of the previous one (a load missed). A third sync flop now gives the first a whole cycle to settle before the edge detector reads it, but the next run at slow still repeated one word in five at the same place, so this was not the cause, and the slow corner remains open (the CMOS back end document lists it).

Runs: `python3 bench/cmos/bench.py --corner slow --words 5` (run folder `build/cmos/slow`) after each step.

# CMOS bench: the operating point fails at the converters

With the dynamic deserialiser in the deck, `bench/cmos/bench.py` failed at tt and at slow before any transient: dynamic and true gmin stepping, source stepping and the transient operating point all failed, the last with "timestep too small" at the data converter's follower `xcvd.xq1`. Whether it failed changed from one cell revision to the next. The deserialiser alone solves its operating point at every clock and `clk250` level (`build/optest`), and the slow deck with the landed static deserialiser and input stage put back failed the same way (`build/dbg_slow/op_old.sp`, `op` only), so the cause lies in the converters, not in the deserialiser.

## Fix

The bench retries a deck whose operating point fails from a supply ramp under `uic`, as the lane starts: every supply ramps from zero in 100 ps. The bias stand-in gives 1 mA for the first 0.2 ns, because with 100 uA alone `vbn` reached 0.605 V at 6 ns against 0.627 V at 12 ns (tt), and the converter delays read 282 ps (tt) and 342 ps (slow) instead of 276 and 314 ps. With the kick `vbn` is 0.622 V at 6 ns, and the twelve-word runs read 277 and 321 ps. The run says when it took the ramp. A `.nodeset` of 0.6 V on `vbn` did not help.

Runs: `python3 bench/cmos/bench.py --corner tt|slow --words 5 --no-stress` (run folders `build/cmos/tt`, `build/cmos/slow`) and the decks of `build/vbn`, by hand.

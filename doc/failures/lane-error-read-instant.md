# Lane bench: the error latch read at the wrong instant

The first whole lanes of the one-transient start (tt, slow and fast, budget codes, by hand
in `build/lane/CORNER`) carried every bit, but `err_zero_threshold_mismatches` read 69, 40
and 69, about half the clear samples of the first half, where the bench before had read 0.

The cause was in the compare, not in the lane. The new setup and hold figures of the first
demultiplexer stage were computed in a loop whose variable was named `hold`, the same name
as the 0.6 UI offset at which the compare reads L1 0 and the error latch. After the loop the
error latch was read 125 ps minus the phase-1 setup margin after its clock edge, about 1.4 UI,
where it already holds the next phase-0 decision. Read again at 0.6 UI from the same
waveforms (`--measure-only`), all three corners gave 0 mismatches.

The loop now uses its own names. The compare's testbench (`tests/test_lane_steps.py`) had
held its error latch output for two UI, so a late read still found the right bit; its error
latch now holds for less than a UI and reads wrong after that, so that a read at the wrong
instant fails fourteen of its cases.

# rx_train: an idle line did not end MISSION

The model case `timeout_mission` (`python3 bench/logic.py`, transmitter idle once
MISSION is reached) stayed in MISSION. It took two attempts to fix.

The first MISSION time-out counted the cycles during which dLev sat below 4 codes,
on the idea that an idle line lets the threshold fall. With zero input the taps
keep a small constant feedback, so nearly every decision is a zero. The data filter
then passes almost no sample, dLev hardly moves, and it stayed at its trained 33
codes.

The second counted cycles without a single usable error sample. That passed with
one noise sequence and failed with the next (`signoff sim signoff/lane.toml logic
--corner tt`, case `timeout_mission`, after the noise source changed): the noise
makes the odd decision a one, and within about a microsecond the loops had taught
the taps to feed their own decisions back. The trace of that run (`+trace=FILE`,
seed 1) shows h1, h2 and h3 at 23, -29 and 21 and dLev at 13, a pattern that
sustains itself with no input at all.

The watchdog now looks at windows of 64 cycles. A window is quiet when fewer than
8 of its 128 error samples are usable (an idle line or a long run of zeros) or when
dLev is under half the code it had on entering MISSION (the loops locked onto their
own decisions). TIMEOUT_MISSION cycles of quiet windows in a row (1250 cycles,
10 us) end MISSION in FROZEN with status 5. The case now ends in FROZEN for seeds 1
to 8. The run of zeros in the R3 case (1000 cycles) stays under the limit, and the
case checks that nothing moved.

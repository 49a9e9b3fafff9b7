# Memory bench: calibration taken before the bias had settled

The first memory deck that ran through its calibration at tt (`build/memory/tt_settling`,
schematic, run by hand and stopped at 300 ns once this was seen) found that no calibration
probe gave a reading. L1 0's output difference rose to about 80 mV at its probes and fell
back, where the fit needs 200 mV. The latches were still powering up: the buffered clock
swung 93 mV at 40 ns, 224 mV at 70 ns and 317 mV only after about 150 ns, and L1's output
grew from 23 mV to 369 mV over the same time.

A deck of the bias diodes with the clock buffer alone showed the cause (`build/memory/bias_settle`,
each corner, by hand). `vbn` was at 0.514 V at 40 ns and 0.619 V at 80 ns against 0.626 V
settled at tt, and the same at slow and fast. The 100 uA of the bench's bias diode charges
the gates of every mirror on `vbn`, about 10 pF with the bias block's capacitor, and takes
some 60 ns to reach the diode's voltage, longer from the 20 ns current ramp. The earlier
decks started the data at 40 ns and calibrated from 60 ns, so their calibration (had they run
through) would have been taken at a third to two thirds of the latches' swing.

Two first remedies failed:

- `.ic` on `vbn` and `vbnh` under `uic` did not hold. The node fell to 0.18 V by 10 ns,
  shared with the gate and capacitor nodes that `uic` starts at zero.
- Pulling both nodes up to their settled voltages from time zero, during the supply ramp,
  overshot `vbn` to 0.685 V at tt and stopped the fast deck at 20.4 ns with the HBT NaN in
  the error latch's clock pair (`xerr.xq6`) (`build/memory/start_tt`, `build/memory/start_fast`).

The deck now pulls each bias node to its settled voltage between 20 and 35 ns, after the
supplies are up, by at most 0.5 mA either way, and leaves it to its diode after that. The
settled voltages come from an operating point of the two diodes alone at the corner. At
47 ns the clock then swung 316 mV at tt and 308 mV at fast, and `vbn` was within 0.5 mV of
its settled value at both corners (the same decks, rerun).

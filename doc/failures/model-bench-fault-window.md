# model bench: no figure under the planted summer-load fault

The clean-clone CI of 8c2b6c1 failed its faults check: with the summer loads drawn in rhigh
(`tests/faults/summer_load_rhigh.patch`) the model bench stopped at every corner, so
`tracking_margin` had no value to fail. The cause was the drift staircase's dLev window
(`bench/model_params.py`), which looks for the error latch's threshold over 0.75 to 1.35
times the corner's input. The threshold sits at a fixed summer output, and rhigh loses
about 18% of summer gain at 105 C, so at tt-hot the window ended 1 mV short of the
crossing ("drift_hot: 0 threshold crossings in the window").

A second failure of the same run was mended first: after the CTLEs gained their mute
steering, every method failed from zero on the single-pair CTLE deck at 105 C and tt
(`pulse_hot`). Seeded from the corner's own AC operating point, gmin stepping converged in
4 s, so `ctle_pair_deck` now takes that seed wherever the corner's AC deck kept it.

Fix tried: the window was widened to 0.7 to 1.7 times the corner's input. In the
clean-clone CI of 60af3a3 the fault was then caught at tt (59.43%), but the bench still
stopped at slow (drift_cold) and fast (drift_hot), where the rhigh gain moves by about a
third across -40 to 105 C.

Fix: a window that the crossing misses is moved once, with its width, so that its middle
sits where a line through its five points nearest zero crosses, and the staircase runs
again (`drift_figures`, two runs at most; a crossing more than three window widths away
stops the bench). The first window stays as it was. With the fault patched into a copy,
`python3 bench/lane.py model` moved the window at slow (drift_cold, to 22.2 to 169.0 mV;
at -40 C the rhigh summer gains so much that the crossing sat below the window) and at fast
(drift_hot, to 127.6 to 231.7 mV), and printed tracking margins of 68.62% at slow and
59.02% at fast, under the 70% of `tracking_margin`. These two runs were made by hand on
the patched copy; the clean-clone CI's faults check is the record.

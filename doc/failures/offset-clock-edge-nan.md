# Offset bench: NaN in the bias block at the first clock edges

The offset deck powers up from zero under `uic` with 10 ns steps and then starts
its bench clock. At the default tolerances the run stopped with "Timestep too
small ... trouble with xbias.xqb8" and "The temperature limiting function received
NaN" within a few clock edges of the start (tt, nominal devices, and every one of
30 mismatch samples in `signoff sim signoff/lane.toml offset --corner tt`). The
saved points just before show the internal substrate nodes of every npn13G2
alternating in sign from one time point to the next, a node that carries only
capacitance ringing under the trapezoidal rule.

A slow first clock edge (1 ns) alone moved the failure a few edges later.
`reltol=1e-4` alone let the nominal run finish but not a mismatch sample, and
`method=gear` alone failed as before. Both together ran every sample tried, so the
deck sets `.option method=gear reltol=1e-4` and keeps the slow first edge. The cost
is about 80 CPU s a run at tt.

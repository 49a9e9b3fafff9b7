# Offset bench: a sample run costs several times the CI budget

The plan allows the offset bench under 10 CPU s a run, 90 runs in CI. The earlier
deck took 109 to 195 CPU s, because it walked every trim over all 126 codes and swept
78 window levels. The deck now stops each search where the logic stops, and finds
each trip point with a short level search, but a run still takes 83 to 115 CPU
s (seven sample runs at tt, slow and fast).

The cost is set by time points, not by simulated time. Each Newton iteration costs
about 3 ms (80% in device evaluation), with 3.6 iterations a time point. Each half
clock period takes about 45 time points, most of them in the 100 ps after the edge,
where the step falls to 0.2 to 3 ps at `reltol=1e-4`. A search takes one period a
code for the longer L1 search, plus the error latch's search after L1 0's, so a
sample with codes near 20 needs about 40 periods. The 3 us power-up took 2200
iterations (6 s) and now takes 2 us.

Tried and measured on tt samples 1 and 2 (schematic, `build/exp`):

| Change | Effect |
|---|---|
| one stop a half period at 0.3 ns after the edge | about 20 extra time points a stop (ngspice restarts from a small step after each stop) |
| stop moved to just before the next edge | no extra points, the restart merges into the edge |
| `trtol=25` alone, `chgtol=1e-13` alone | about 20% fewer iterations each, same codes |
| both together | NaN in the bias block at the fifth edge |
| `reltol=3e-4` or `1e-3` | NaN in the bias block at the first edges |
| 40 ps clock edges | fewer points, but twice the iterations |
| the disabled clock source's breakpoints removed in the windows | 20% less CPU (tt samples 1 and 2, same figures), but three of five runs stopped in the windows with the NaN of the bias block, so this was undone |

The remaining lever is the number of clock periods. A search can skip the codes whose
track output is far from zero, but the hold pairs' own offset shifts a held decision
by up to about 20 mV of track output, so the margin leaves little to skip below 15
codes. The bench stays over its budget, and the row is on the pending list.

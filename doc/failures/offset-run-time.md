# Offset bench: a sample run costs several times the CI budget

CI allows the offset bench about 30 CPU minutes for its 90 sample runs, 20 CPU s a
sample. The earlier deck, which stopped each search at its first change, took 83 to
115 CPU s on the circuits of its time and 27 CPU s on today's (tt sample 2,
`build/signoff/base_tt`). The logic's search now dithers 64 majorities after the flip,
and the bench reads each slicer's two turning codes after runs of 32 equal decisions
(the latches' memory). A sample now takes about 100 CPU s on a loaded machine (tt
sample 2: 130 clock periods and 25 window levels, 72 CPU s alone and 87 to 103 CPU s
beside the other helpers' runs), and sample 1 355 to 539 CPU s with the whole search,
review R8 and the retries of the self-heating NaN. The sign-off runs of this work took
4270 CPU s for 30 samples at tt, 1671 for 15 at slow and 2519 for 15 at fast
(`build/signoff/offset_*`).

The cost is set by time points, about 4.5 ms each with 4 Newton iterations. Measured on
tt sample 1 with the clock running and every code at 0 (`build/exp`, schematic):

| Part | Time points |
|---|---|
| power-up, 2 us | about 420 |
| a clock period, 3 ns | about 82, nearly all in the 100 ps after each edge |
| a clock period, 1 ns | about 75 |
| a window slot, 3 ns | about 40, mostly after the disabled clock's breakpoints |

A run of 32 decisions costs 32 periods whatever the period, and each slicer needs two
runs (one of each sign) before its turning codes mean what the logic sees. The error
latch must search with L1 0 at its kept code, so its walk and second run come after L1
0's. That is at least 64 + 32 periods, about 7900 time points, before the windows, or
35 CPU s on an idle machine. The 20 CPU s a sample is therefore out of reach with runs
of 32 real decisions.

Tried and measured (`build/exp`, schematic, tt sample 1):

| Change | Effect |
|---|---|
| 1 ns clock period | 75 time points a period against 82; the windows would need the clock source's period lifted again |
| `trtol=20` | 57 time points a period at 1 ns, but the self-heating NaN before the first clock edge |
| 40 ps clock edges | the self-heating NaN at the third edge |

Levers not built: a jump from code 0 to a few codes short of the track crossing (the
track output at the end of each track phase gives the distance) would save about half of
each first walk, 10 to 20 periods a sample; reading the error latch beside L1 0 needs a
fractional turning code, which walks in whole codes do not give.

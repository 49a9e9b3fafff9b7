# CTLE search: the probe's score does not rank the pairs by their eye

At -40 C the model's training at tt ended on CTLE codes 0 and 4 with h2 +8, h3 +14 and an
inner eye of 111.7 mV, where training at 25 C found 264 mV (third review, U7). We ran the
`train` scenario at -40 C (`+temp_c=-40`) on the parameter file of the model bench at tt
(before this change's new parameters) with a copy of the logic that prints each
candidate's probe score. The first candidate, CTLE 0 and 4, scored 0, the best score there
is, and no later candidate could beat it (the others scored 3 to 69).

## Cause

The search probes each candidate with the threshold at 15/16 of the adapted dLev and counts
the usable ones below it. The first candidate adapts from zero for 250 cycles, and cold its
ones sit higher (the pulse is 7% and the summer gain 4% above their 25 C values), so dLev
was still 10 codes when the probe began, below nearly every one. No one fell under
15/16 of it, and the count read as an eye without spread. The same happened after the
jump of CTLE2 from 7 to 0 at the start of the second sweep: at 25 C that candidate (3, 0)
also scored 0 and was chosen. The positive h2 and h3 are what DFE_ADAPT then finds on
pair (0, 4), whose low boost leaves positive post-cursors.

That is not the whole story. Once dLev has caught up, 15/16 of it lies one or two codes
under the median of the ones, so the score is a count of some 100 usable samples near the
median, a relative spread and not the inner eye. Its differences between good pairs lie
within the count's own noise, and low-boost pairs with a small main cursor can score as
well as the budget's pair. So the pair chosen turns on the seed and on parameter changes
far below any bench's accuracy, as the model bench already saw (doc/model_params.md). This
is a fault of the logic's search, not of the model.

## What was tried (in a copy of the logic, not kept)

Eight seeds at -40 C and eight at 25 C, `train` scenario, the model bench's tt parameter
file of this change:

| Search | Mean inner eye | Lowest | Runs under 260 mV |
|---|---|---|---|
| present logic | 288.2 mV | 204.1 mV | 5 of 16 |
| probe counts both sides: ones under 15/16 of dLev in the first half of the probe, ones over 17/16 of it in the second | 281.6 mV | 206.5 mV | 7 of 16 |
| probe threshold at 3/4 of dLev | 167.3 mV | 94.2 mV | 14 of 16 |
| probe of 400 cycles instead of 100 (CTLE time-out raised to 12000 cycles) | 300.0 mV | | 3 of 16, training 165 us |

The two-sided count removes the zero score of a lagging dLev and, on the older parameter
file with seed 1, took the cold training from pair (0, 4) at 111.7 mV to pair (2, 4) at
289.8 mV, but over sixteen runs it ranks no better. A lower threshold makes matters worse,
because the lower tail of the ones, taken relative to their median, is tighter on the
low-boost pairs. A longer probe helps a little and costs 38 us of training.

## Fix

The probe now measures where the lowest ones sit in threshold codes, which are the
same volts at every pair (page "Receiver logic", section "CTLE search"). Its
threshold starts at the settled dLev and walks: one code down at once for a cycle with a usable one below it,
one code up for every 15 usable ones above it. It settles where about one usable one
in 16 falls below it, and the sum of its codes over the last 64 cycles of a 150-cycle
probe is the score, highest wins. A candidate adapts for 200 cycles and then until
dLev has stepped both up and down since cycle 100, at most 300 cycles. A dLev that
lags now starts the walk below the ones, where it climbs slowly and scores low, so a
lag reads as a small eye and no longer as a perfect one.

The same 16 trainings as above, on the parameter file that the model bench wrote at
tt on the tree before this change (`make model-bench CORNER=tt`, schematic blocks;
that file is now the logic bench's case `tests/cases/model_params_tt.txt`), by hand:

| Search | Mean inner eye | Lowest | Runs under 260 mV | Pairs chosen |
|---|---|---|---|---|
| counts under 15/16 of dLev (before) | 299.1 mV | 187.8 mV (25 C, seed 5, CTLE 1 and 4, h2 +3, h3 +2) | 2 of 16 | CTLE1 1 to 5 |
| quantile walk (after) | 338.2 mV | 314.9 mV (25 C, seed 7, CTLE 7 and 6) | 0 of 16 | CTLE1 6 or 7, CTLE2 6 or 7 |

The parameter file behind the figures at the top of this note was an earlier one, on
which the old search left 5 of 16 under 260 mV. On this one it left 2, and the logic
bench's cases `ctle_search_warm_5` and `ctle_search_warm_6` fail on it.

At -40 C the lowest eye went from 286.3 to 333.5 mV, and training took 142.80 to
143.07 us against 143.83 to 144.09 us before. The walk's score follows the eye. On
seed 1 at 25 C the model's `eye` scenario was run on each candidate's own codes, and
wherever the score put two candidates in the other order than their eyes, the eyes
differed by at most 10.3 mV.

## What is still open at slow

The model bench's slow and fast parameter files (`make model-bench CORNER=slow` and
`CORNER=fast` on this change, schematic) were run the same way. At fast none of the 16
trainings ended under 260 mV (lowest 368.0 mV) against 5 of 16 (lowest 229.0 mV) on the
old search. At slow 9 of 16 did (lowest 235.9 mV, mean 266.3 mV) against 3 of 16
(lowest 107.8 mV, mean 266.1 mV), so the collapse is gone but the mean is no better.

The slow case shows where a quantile of about 1 in 16 falls short. On seed 1 at -40 C
the search chose CTLE 7 and 4, whose PRBS7 eye at the candidate's own codes was 399 mV
against 339 mV for CTLE 2 and 4, the old search's pair. After DFE_ADAPT its inner eye
over the PRBS31 window was 241 mV, and the ramp's trained margin fell from 273.4 to
219.2 mV. The high boost pairs have a longer residual tail, so the rare patterns that
set the inner eye over 1e6 bits lie further below the probe's quantile than on low boost
pairs. A quantile of 1 in 32 (8 of 16 under 260 mV at slow) and a sum over 120 cycles
instead of 64 (8 of 16) changed little, in copies of the logic by hand. This stands as
an open item.

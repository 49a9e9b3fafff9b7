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

## Fix needed in the logic

The score must measure the inner eye in volts, not a spread relative to each pair's own
dLev. One way is to probe every candidate at one common threshold (for example half the
largest dLev of the first sweep) and count the usable ones below it, together with the
two-sided check above so that a lagging dLev cannot score well. This needs a change of
`rx_train` and `rx_sslms` and a run of the model at every corner and over several seeds
before it can be claimed, which was not done here.

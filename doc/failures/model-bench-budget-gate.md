# Model bench: no training past the specification's channel

On a channel with more loss than the specification's, no CTLE pair met the budget's
rules, and the model bench stopped at the budget with "no CTLE pair meets its rules", so
the logic was never tried there (sixth review, W8). On `loss_20db` of the channel
generator (20.0 dB at 8 GHz with the pads, 4 dB past the specification) at tt, the best
pair (CTLE 3 and 6) leaves a residual of 24.4% of h0 against the 20% rule, and no pair
meets it.

The bench shared the lane bench's gate. The lane needs the rule, because it starts from
codes that come from that budget run. The model bench only takes the budget's pair for
the sampling instant and for the front-end decks, and the logic then searches the CTLE
codes on the model by itself.

## Fix

`equaliser_codes` takes the gate as an argument. The lane bench keeps it and stops as
before. The model bench goes on with the best-scoring pair, trains, runs the ramp and
prints its figures with `budget_rules_met = 0` and each broken rule. On the specification's
channel it then exits with the budget's error, after its figures, so sign-off still fails
there as the lane would. The budget's own check that the chosen codes are error-free
after the restart, which raised and stopped both benches, is now a broken rule
("error-free after the restart"), so it gates the lane in the same way. By hand the bench
takes `--channel` with a variant of the channel generator.

## Results

`python3 bench/lane.py model --corner tt --dir build/model_tt_loss20 --channel loss_20db`
(schematic parameters, seed 1) ran through and exited normally.

| Figure | `loss_20db` | specification's channel (`build/model_tt`) |
|---|---|---|
| Budget's pair, residual, pairs meeting every rule | 3 and 6, 24.4%, 0 | 2 and 2, 18.7%, 9 |
| Main cursor at the summer input (`param_h0_mv`) | 127.1 mV | 132.4 mV |
| Training to the first clean PRBS31 window | 144.09 us | 144.09 us |
| PRBS31 errors after training | 0 in 1,000,320 | 0 in 1,000,320 |
| Codes found in training (CTLE; h1, h2, h3; dLev) | 1, 2; 13, 3, 7; 10 | 1, 4; 8, -4, 0; 14 |
| Trained inner eye, its margin at an estimated 1e-12 | 90.8, 68.1 mV | 193.3, 173.5 mV |
| Tracking margin through the ramp | 68.41% | 74.63% |
| Trained and worst margin of the ramp | 167.7, 114.7 mV | 274.8, 205.1 mV |

The logic trains error-free on the lossier channel, and the tracking margin falls under
the 70% that the specification asks on its own channel. The specification's channel gave
the same figures with and without the change, because its budget meets the rules
(its run differs from the tree before only by the front-end decks' new start, failure note
"Model parameters: the front-end decks started by Newton").

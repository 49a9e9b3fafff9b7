# Lane and block decks: the bias not settled at the stimulus

Every deck of the lane and model benches powers up from zero and starts its stimulus
`SETTLE_TIME` later. That time was 2 us, taken from a note that `vbn` is within 31 mV of
its final value then. The first whole lanes of the one-transient start (tt, slow and fast,
by hand) read 12.7 pJ a bit at tt with 74.7 mA from vcc, where the Newton-started lane had
read 14.0 pJ and 82.9 mA, and the lane's vcc current still rose by 1.3 mA over the 45 ns
record.

The bias block was still starting. A power-up of the lane deck alone to 8 us (tt, by hand,
63 CPU s) gave:

| Time | `vbn` | vcc current |
|---|---|---|
| 2 us | 0.5986 V | 73.82 mA |
| 3 us | 0.6177 V | 80.10 mA |
| 4 us | 0.6232 V | 81.84 mA |
| 6 us | 0.6253 V | 82.51 mA |
| 8 us | 0.6254 V | 82.56 mA |

So `vbn` settles with a time constant of about 0.8 us, and at 2 us every tail ran about
10% short. The block figures that turn the budget into codes, the model's parameters and
the lane all saw that state, so they agreed with each other but not with the circuit.

`SETTLE_TIME` is now 6 us for every deck, where the vcc current is within 0.06% of its
final value. The power-up costs about 45 CPU s in the lane deck and a few seconds in each
block deck.

# Lane bench: a retried power-up voided the run in sign-off

**Seen.** At the fast corner the lane bench needs its fourth power-up attempt. Each
failed attempt printed ngspice's own message (with its "Error:" lines) on the bench's
standard error. `signoff` reads such a line in a command bench's output as a failed run,
so the fast lane gave no figures in sign-off although the bench itself went on and
carried every bit. The model bench's block decks met the same thing when one of them
needed a second attempt (`signoff sim signoff/lane.toml model --corner fast`).

**Fix.** `run_from_power_up` appends the simulator's message to
`power_up_attempts.txt` in the step's folder and prints one plain line that names the
attempt and that file. Every deck that powers up goes through it, the model bench's
included. In the next clean-clone CI run the fast lane counted, with 0 errors in 520
bits.

# Model parameters: the front-end decks started by Newton

The model bench's front-end decks (`front_end` and `front_end_strong` at the corner, at
-40 C and at 105 C) solved an operating point by Newton before their transient. On the
tree before the change (`python3 bench/lane.py model --corner tt`, run folder
`build/base_tt`) the log of `front_end` at tt read "The temperature limiting function
received NaN" and "Dynamic gmin stepping failed" before true gmin stepping converged, and
so did `front_end_strong`, both 105 C decks and the 105 C seed deck that gave them their
first guess from the CTLE AC deck's point. The runs went on, so the bench showed nothing
wrong, but the point was found by a fallback. With the receive end of the channel in two
sections (a package step), the 105 C deck ended with every node NaN (sixth review, W7).

The NaN comes from the first Newton iteration, where the HBTs' self-heating is evaluated
at a guess far from any real point. Gmin stepping recovers from it on some decks and not
on others, and the deck cannot tell which in advance.

## Fix

The front-end decks now power up from zero as the lane and the block decks do
(`kit.from_power_up`). The supply and the bias currents ramp from zero under `uic`, every
bench level follows vcc, and the transmitter starts 6 us later, so no operating point is
solved. The seed decks `front_end_seed_cold` and `front_end_seed_hot` are gone. The step
during the stimulus is held by two pacing sines at 31 and 43 GHz, the lane's own. The
Newton-started deck held its step under 5 ps with no breakpoints.

## Agreement

A by-hand script ran the decks of the tree before the change beside the new ones, in the
same run folder and on the same budget pair and pulse (`build/cmp_CORNER`, schematic).

| Corner, temperature | Newton: gain, limit | Power-up: gain, limit |
|---|---|---|
| tt, 25 C | 0.9965, 952.9 mV | 0.9986, 939.0 mV |
| tt, -40 C | 1.0010, 1011.3 mV | 1.0038, 987.0 mV |
| tt, 105 C | 0.9907, 931.0 mV | 0.9922, 927.5 mV |
| slow, 105 C | 1.0338, 874.9 mV | 1.0363, 864.8 mV |
| slow, -40 C | 1.0611, 856.0 mV | 1.0639, 846.4 mV |
| fast, -40 C | 0.9589, 1002.0 mV | 0.9611, 960.2 mV |
| fast, 105 C | 0.9557, 816.9 mV | 0.9559, 813.5 mV |

The budget chose CTLE 2 and 2 at tt, 2 and 6 at slow and 2 and 4 at fast. At slow the
Newton-started decks at the corner and the -40 C seed deck printed the same NaN and gmin
messages as at tt, and at fast the corner's deck failed true gmin stepping too and found
its point by source stepping. The power-up decks printed none and needed no second attempt
at any corner.

The operating points agree: at tt the CTLE2 output's common mode at the start of the
stimulus is 2.24605 V after the power-up against 2.24604 V from Newton, and the centre
tap 2.12768 V in both. The gain agrees within 0.3%. Every limit came out lower, by up to
4.2% (fast at -40 C). The limit comes from a bend of about 1 mV at the largest samples of
the strong run, so it moves with the way each deck integrates. At tt, against the same power-up deck with
breakpoints every 2.5 ps (110 CPU s), the 248 samples of `front_end` lie within 2.2 mV
(1.2 mV rms) for the Newton-started deck, within 1.1 mV (0.54 mV rms) with the pacing
sines, and within 0.4 mV (0.19 mV rms) with breakpoints every 5 ps. So the new figures are
the closer ones. With breakpoints every 5 ps the tt figures were 0.9994 and 929.3 mV at
25 C, 1.0051 and 970.0 mV at -40 C, and 0.9924 and 928.0 mV at 105 C, for 64 CPU s a deck.

The review's case, the channel with its receive end in two sections (`package_step` of
the channel generator, the last 100 ps of the line at 42.5 ohm), was run by hand at tt and
105 C on the budget's pair of the specification's channel (CTLE 2 and 2). The
Newton-started deck failed dynamic and true gmin stepping and source stepping and ended
with every node NaN. The power-up decks stopped in their first attempt (1 ns ramp, 10 ns
steps) 26.5 ns into the power-up with "timestep too small" in `xdfe.xqdlb` after the
temperature limiter's NaN, and ran through in the second (20 ns ramp), 86 CPU s each,
and gave a gain of 0.9925 and a limit of 928.9 mV against that channel's pulse, beside 0.9922 and 927.5 mV on the
specification's channel at 105 C. A deck of that cost is not a unit test, so the case
stays a variant of the generator and is not in tests/cases.

## What did not work

- Seeding the CTLE AC runs at 105 C (`pulse_hot`) from the node voltages at the end of a
  power-up of the same deck at 105 C. Newton from there ended with every node NaN
  ("AC operating point failed"), where the corner's 25 C point with gmin stepping
  converges. An AC run needs an operating point, so these decks keep Newton from the
  corner's point and its messages at 105 C.
- The Newton-started deck with a 1 ps step limit, to see whether it reached the power-up
  deck's samples. At tt both runs stopped near 8.1 ns, the first with "timestep too
  small" in `xdfe.xql0c`.
- The power-up deck without pacing (up to 62 mV off the reference) and with one 16 GHz
  sine (4.9 mV off).

## Cost

Each front-end deck now takes about 32 to 46 CPU s at tt, against 15 to 22 s when Newton
started it, so the model bench gains about 120 CPU s a corner and the lane bench, which
runs the two decks at the corner only, about 40 s.

# dfe_core: the direct h1 loop does not close at the slow corner

The first h1 bench timed L1 from its opening edge with a full input and an ideal
50 ohm clock, and gave 86.0 ps at slow against 56.25 ps. The bench was wrong in three
ways, so it was rebuilt before any change to the core. The clocks now come through
`clk_buffer` at 48% and 52% duty. The summer input carries a post-cursor that the
full-scale h1 (63 codes) cancels, corrected once from a run without h1 so that the
summer output at every judged sampling edge is +-20 mV (half of the 40 mV eye that
the specification asks for at slow). The judged bits are 1100 and 1010 patterns. The
loop is the time from a sampling edge until the h1 share of the other summer stays
within 5% of its step, plus 8 ps of aperture and the measured shortfall of that half
cycle from one UI.

All runs are `make dfe-h1loop CORNER=slow` (folder `build/dfe/h1loop_slow_105C`),
schematic.

| Core | 48% duty: loop, wrong decisions | 52% duty: loop, wrong decisions |
|---|---|---|
| As landed (L1 pairs one stripe at 3 mA) | not timed: L1 0 decided every marginal one as a zero | not run |
| L1 track and hold pairs two stripes (kept) | 66.6 ps (phase 0 to 1), 4 of 21 wrong | 58.4 ps (phase 1 to 0), none wrong |
| As above, L1 at 4 mA with 75 ohm loads and three-stripe clock pairs | 65.0 ps (phase 0 to 1), 4 of 21 wrong | 58.0 ps (phase 1 to 0), none wrong |

With one stripe at 3 mA the L1 track pair sits in high injection (the card's knee
current is 2.25 mA a stripe) and quasi-saturation. In transparency L1 0 then reached
only -9 mV when the summer output had been positive for 15 ps and stood at +18 mV at
the edge, so it regenerated the wrong way. Two stripes cured that, and the core keeps
them.

What is left is regeneration. At a marginal edge L1 leaves the clock crossing within
about 5 ps of zero, but the buffered clock takes about 20 ps to swing fully at slow,
and until it does the track pair keeps following the summer, which is already moving
to the next bit. In the worst 48% case the L1 0 output grew from 3 mV to 26 mV over
15 ps after the edge and reached 145 mV, enough to switch the h1 pair fully at 105 C,
39 ps after it. The summer then needs another 15 to 20 ps (its own time constant is
about 8 to 10 ps at slow). The 4 mA latch gained about 1 ps for 2 mA and was taken out.

The direct loop therefore stays open at slow. The usual answer at this rate is a
speculative first tap, which takes the L1 regeneration out of the loop. It changes the
plan, so it waits for a review of the changed plan and is not built.

## With the lane's DAC cells

The runs above loaded every DAC node of the core with an ideal sink and 10 fF. With the
lane's ten `idac` cells in their place (third review, U3), the same bench at slow
(`make dfe-h1loop CORNER=slow`, `build/dfe/h1loop_slow_105C`, schematic, 1322 CPU s) reads:

| Duty | Input residual | Phase 0 to 1 | Phase 1 to 0 |
|---|---|---|---|
| 48% | 5.6 mV | 87.8 ps, 0 of 10 wrong | 69.1 ps, 4 of 11 wrong |
| 52% | 11.3 mV | not timed, the share does not settle | not timed, the share does not settle |

The h1 share in the receiving summer settles to 95% of its step 70 to 74 ps after the L1
output crosses, where the summer's own time constant of 8 to 10 ps used to leave 15 to
20 ps. The cells put their output capacitance on the tap pairs' emitters and, through the
trim wires, on the summer outputs, which the third review's U1 reads as 105 to 118 fF. The bench's one correction of the input no longer reached the
targets: at slow it left 36.2 mV, and corrections at the DC gain took that to 18.7, 10.1
and 5.6 mV. So the loop is now about 32 ps over its budget at slow, where the speculative
core with its DAC outputs behind common-base devices is the plan's answer.

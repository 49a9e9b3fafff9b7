# Memory bench: NaN when the latches start clocking

The first memory decks held the I clock static through a power-up from zero under `uic` and
then started it. Every one of them stopped within a few nanoseconds of the clock start with
"Timestep too small" and "The temperature limiting function received NaN" in an npn13G2
(tt, nominal devices, schematic, run folders `build/memory/try_*` and `build/memory/t*`,
by hand).

| Deck | Stopped in | When |
|---|---|---|
| bias block, gear, reltol 1e-4, 2 us power-up | `xbias.xqb8` (PTAT core) | 4.8 ns after the clock start |
| bench bias, pacing breakpoints or a 0.1 ns step limit | `xsub.xcq2` (subsampler's converter follower) | within 1 ns of the clock start |
| the same with the subsampler's 2 GHz clock held the other way, or the I clock held low through the power-up | `xsub.xcq2` | within 1 ns of the clock start |
| a `cml_latch` in place of the subsampler | its clock pair, `xsubload.xq6` | at the clock start, and at the data start with the clock running from zero |
| clock running from zero, default reltol | `xsub.xcq2` | 39.5 ns |
| clock running from zero, reltol 1e-4 | `xsub.xcq2` | 110 ns, after 50 ns of probes |

The decks whose data square wave ran through the power-up also spent about 100 CPU s on the
first 0.3 us and stopped in `xbias.xqb8` there, so the data is now faded in with the clock.

The subsampler's 2 GHz clock was held static, so its flop kept whatever state the power-up
left it in, and a symmetric latch powered up from zero sits at its balance point. The late
stops at 39.5 and 110 ns fit a flop that leaves that point at a random time and drives its
converter follower hard, the device that stops the lane too (the lane's start and cost
notes). This cause is inferred from where and when the runs stopped, and was not traced
further.

The deck takes its tail bias and DAC references from bench sources as the bias block
delivers them (the trims at code zero, so their PTAT slope does not matter), runs the I clock
from time zero with the supplies, and sets `reltol=1e-4` with gear. Pacing sines at 31 and
43 GHz, as in the lane, also carried the clock start, but at 0.45 CPU s a period.

With those changes and the subsampler clocked at 2 GHz from the bench at level K, the
follower still stopped the whole-schedule runs: tt at 168 ns (640 CPU s,
`build/memory/tt_subsampler`) and fast at 37.7 ns (`build/memory/fast_subsampler`), while
slow ran 1136 CPU s before it was stopped by hand (`build/memory/slow_subsampler`). So the
deck now leaves the subsampler out and puts an estimate of its first latch's track bases on
the error latch outputs (10 fF a side, on top of the error latch's own 10 fF of wire). How much
the lighter load moves the error latch's figures was not measured.

Without the subsampler the stops moved into the error latch itself, to its clock pair
(`xerr.xq6`), at nearly the same times: tt at 164 ns (512 CPU s, `build/memory/tt_dac0`) and
fast at 31.8 ns, in the power-up (`build/memory/fast_dac0`). So the subsampler was not the
cause. Two more remedies did not help, and the deck was returned to the state of those runs:

- dLev 1 and error trim -4, which give the error latch's threshold and trim cascodes 16 and
  32 uA in place of the DACs' keep-alive of a few microamps: tt stopped at 193 ns (596 CPU
  s, `build/memory/tt_dlev1`), fast at 36.9 ns (`build/memory/fast_dlev1`).
- +50 mV at the summer input through the power-up, so that no latch sits at its balance
  point before the data starts: fast stopped at 32.8 ns (`build/memory/e1`).

- the error latch left out: fast stopped at 32.9 ns in the clock pair of a retimer,
  `xl3_1.xq6` (`build/memory/e2`).

So the stop is not the error latch's either: at fast, a latch's hold-side clock device meets
the NaN about 13 ns after the supplies and the clock reach full scale, whichever latches
are in the deck. The offset and lane decks clock the same latches only after 2 to 6 us of
power-up with the clock held; this deck clocks them from time zero, which was needed to get
past the clock start at all. The cause is not found. The fast corner reproduces the stop in
about 30 CPU s, before any stop of `.control`, so it is the deck to find it with.

One lead: the same fast deck with the transient's step limit at 5 ps in place of 1 ns
(`build/memory/e3`) ran over 460 CPU s without stopping, where every deck above stopped
within 34 CPU s. It was stopped from outside at 318 ns after 1290 CPU s, with 186 stops of
`.control` landed and no NaN.

A second hazard met at slow: the run of the committed deck (`build/memory/slow`) missed its
`.control` stop at 65.92 ns after 19 stops that landed, and ran on to the transient's bound
of 1.2 us before the deck's landing check voided it (3126 CPU s). A tighter bound on each
`resume` would cut the loss of such a run.

## What made it run

The deck now runs with the 5 ps step limit. At tt it ran through from the power-up to its
end, once for ones and once for zeros, with no NaN (`build/memory/tt/ones` and
`build/memory/tt/zeros`, 1348 and 1352 CPU s), and so did slow, as one run of both sides
(`build/memory/slow/both`, 1278 CPU s). At fast, a 48 ns start with the same limit passed the
point where the 1 ns decks had stopped (`build/memory/start_fast`), and a whole-schedule run
reached 150 ns with no NaN before it was stopped for lack of time (`build/memory/fast/both`,
603 CPU s). The cause of
the NaN at the larger limit is still not found. The limit only keeps the steps short
enough that the clock pairs' edges never meet it.

Each `.control` stop is now set twice, at its time and 1 ps later, so that a stop which
ngspice steps over lands one time step late and is logged, where the slow run above lost
the rest of its transient. A stop more than 6 ps late still voids the run.

The runs also met a second fault, the bias settling (failure note "Memory bench:
calibration taken before the bias had settled").

## A stop in the long runs at tt

With the spacing between sequences raised from 128 to 240 periods, one whole deck of both
sides at tt (`build/memory/tt/both`, schematic, the deck that `make memory CORNER=tt
MEMORY_DECKS=both` assembles)
ran every run of equal decisions on both sides and then stopped at 668 ns, 16 ns into the
long run of ones at +4 mV, with the same NaN in the error latch's clock pair (`xerr.xq6`),
after about 29 minutes on one core. The 5 ps step limit was in place. The long run holds
the error latch some 7 mV from its trip at every decision, so it regenerates from a small
input each period, but that was not shown to be the cause; the earlier tt decks ran 200 ns
at the same level without a stop.

The loss was the recovery, which gives the time constant that the spacing check needs, and
the last probe of L1 1, which fell past the waveform that the deck had written before its
long runs. The deck now runs as two decks by default (`both-runs` and `both-long`), each
ending with a stop two periods after its last probe, so that a NaN costs one of them.
`bench/memory_fit.py --partial` reads a run that stopped up to its stop, prints what it can
and fails.

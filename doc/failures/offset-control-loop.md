# Offset bench: voided runs of the first control loops

The first decks with a `.control` search lost runs in three ways, all in ngspice
rather than in the circuit:

- With mute released while the bench clock still ran, tt sample 3 and slow sample 1
  stopped a few nanoseconds later with "Timestep too small ... trouble with
  xbias.xqb8" and a NaN from the VBIC temperature limiter, the failure of the
  earlier deck's first edges. The clock is now held high before mute is released,
  as the earlier deck did.
- A stop 0.3 ns after a clock edge, with the new code set there, stopped tt sample 2
  the same way at the next edge. The stop now comes just before the edge, whose
  small steps absorb ngspice's restart.
- A stop 8 ps after a breakpoint of the (disabled) clock source, and a stop 60 ps
  after the stop before it, were missed, and the transient ran on to its end, so
  tt samples 1 and 3 measured nothing. The window slots now sit a quarter period
  from the clock source's edges, the clock goes low at the last read of its pass,
  and every stop checks that it landed on its time.

Runs: `build/signoff/offset_tt`, `build/signoff/offset_slow`, schematic.

# cml_latch: hold pair past its current rating

The headroom bench, once it read every HBT's collector current, found the single-stripe
hold device of L2 0 and of the error latch at up to 3.08 mA at 2.375 V and -40 C, 1.03
of the 3 mA that the npn13G2 model card states for Nx=1. The peak comes as the hold
pair takes the 2 mA tail and the charge of the tail node on the clock edge. The hold
pairs of `cml_latch` and of the latch in `err_latch` now have two stripes (Nx=2).

With the hold pair at two stripes the track device of L2 0 peaks at 3.18 mA at 2.625 V
and -40 C. Two stripes there too cured it, but the heavier L2 input slowed L1, and the
h1 loop at slow and 52% duty went from 58.4 to 69.6 ps, with 7 wrong decisions in place
of 4 over both duty cycles, so the
`cml_latch` track pair was put back to one stripe and the 6% excess stays open (the
error latch's track pair, which loads only its preamplifier, keeps two stripes). Runs:
`make headroom` and `make dfe-h1loop CORNER=slow`, folders `build/dfe/headroom_*` and
`build/dfe/h1loop_slow_105C`, schematic.

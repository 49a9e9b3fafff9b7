# CMOS bench: too few words at slow after a ramped start

`make cmos CORNER=slow`, with the converter without followers and the hand-written deserialiser, stopped with "fewer than four words" after the retry from a supply ramp. The operating point of the slow deck fails first. Newton meets the HBT temperature limiter's NaN (the only npn13G2 devices in the deck are in the error subsampler), and dynamic and true gmin stepping, source stepping and the transient operating point all fail, the last with "timestep too small" (an `op`-only copy of the deck, `build/scratch/op_slow`, by hand). The lane's slow deck fails its Newton start the same way. The retry from the ramp then ran, but `clk2g` began to toggle only 11.1 ns into it, once the converters' bias and gates had settled, and `clk250` first rose at 12.3 ns. The ramped deck was exactly as long as the Newton-started one and was measured from 6.3 ns on, so after the first word, which is always skipped, fewer than four words fell inside the record (`build/cmos/slow0`, five words).

## Fix

A ramped deck now runs four words (16 ns) longer and is measured from 16 ns later, both the waveforms and the terminal voltages, and the run says which start it took. With that, `make cmos CORNER=slow` recovers the words (see the CMOS back end document). A deck that finds its operating point is unchanged.

Starting every deck from the ramp, as the lane does, was not needed, because tt and fast still solve their operating point.

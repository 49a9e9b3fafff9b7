# Model parameters: a straight front end stopped the slow lane bench

At slow the front end's PRBS7 samples at the summer input followed its pulse response
without a bend, so the fit of the CTLE output limit ran to the top of its search and the
step raised "the front end does not compress at the sampling instants". With the logic's
codes as the lane's source that stopped the whole lane bench at slow (by hand, first
attempt).

Cause: the fit treated "no bend over the measured levels" as a failed measurement,
though a straight front end is a result.

Fix: a front end that stays straight up to its largest sample gets the top of the search,
20 times that sample, where L tanh(x / L) departs from x by under 0.1%, and the model
treats it as linear (3944 mV at slow in the model bench). Samples that do not follow the
pulse response still raise.

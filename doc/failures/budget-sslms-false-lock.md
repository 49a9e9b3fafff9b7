# Sign-sign LMS locks on wrong decisions from full-scale taps

In the budget's decision-directed loop, starting h1, h2 and h3 all at +63 with CTLE codes
4, 5 (main cursor 265 mV at the slow corner) over-cancels by about 630 mV, and the loop
settles near h1 = 33 and h2 = 62 with the eye closed, because wrong decisions no longer
pull the taps back. In an exploratory run on the typical pulse, all three taps and dLev at
-63 failed another way: the positive feedback held every decision at +1, so the data
filter, which waits for d(k) = -1, let no update through. The budget now adds a training
step in which a failed PRBS7 check on the decisions after adaptation zeroes the taps,
keeps dLev and adapts again, and the start from full scale then ends within 2 LSB of the
start from zero. The logic's training sequence needs the same guard, or it must always
start DFE adaptation with the taps at zero.

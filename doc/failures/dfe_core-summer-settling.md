# dfe_core: the summer output settles slowly

The budget and the first model took the summer as static, and the model's inner eye came
out at 665.6 mV against 284 mV on the transistor lane at tt (codes 5 and 7, taps -9, -25,
-16, dLev 43). A front-end transient at those CTLE codes (PRBS7 through the channel, the
model bench's `front_end` deck) gives a 473 mV eye at the summer input, only 2.4% below
the 485 mV of the pulse response, so the front end is not where the eye is lost.

Driving the DFE core of the model bench's static deck with that recorded CTLE2 output
(taps at zero, schematic, tt) shows where it goes. The summer output follows the static
curve with a first-order settling of about 26 ps (best fit, 15 mV rms over 22 ns), and its
eye is 356 mV at the best instant, about 24 ps after the input's, against 575 mV that the
static curve gives from the same input samples. A small step at the summer input
(`summer_step`) reaches half its swing after 16 ps but only 79% after 40 ps and 95% after
80 ps. Because of that tail, the summer adds a positive first post-cursor of about 34 mV
at the summer input, where the budget's pulse has -15 mV, so the budget's h1 of -9 codes
adds to the first post-cursor instead of cancelling it.

The model now carries the summer's step in its pulse rows and its measured static curve
after them. The budget still picks its taps without the summer's settling, and the
capacitance on `s0p`/`s0n` that sets the tail has not been traced yet.

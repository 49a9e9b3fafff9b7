# dfe_core: L1 tail headroom was a bench clock artefact

The headroom bench used to drive the latch clocks from an ideal source placed one
modelled Vbe (0.89 V less 1.6 mV/K) below level D, and found the L1 tail nodes at
0.289 V at 2.375 V and -40 C, under the 0.3 V floor. Cold, the real `clk_buffer`
follower sits higher than that model. With the clock taken through the lane's
`clk_buffer` from a 50 ohm source (EMF vcc - 0.3 V, +-0.15 V, 15 ps edges), the same
point gives the L1 tails 0.424 V. The bench now always uses the buffer. Run:
`make headroom`, folder `build/dfe/headroom_2.375V_-40C_half`, schematic.

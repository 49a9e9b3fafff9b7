# dfe_core: summer gain below target

The first summer had 268 ohm between the emitters and 200 ohm loads, sized for a gain of 1.25 from 1/gm at 1 mA, and the DC bench measured 1.04 at typical. The effective emitter resistance of one npn13G2 stripe at 1 mA, with its base resistance and the L1 input load, came out near 58 ohm instead of the 26 ohm of 1/gm alone. The degeneration was cut to 192 ohm (gain 1.30), and later to 144 ohm when the loads went to 170 ohm, which gives 1.32 at typical.

# dfe_core: tap pairs and L1 tails short of headroom at 2.375 V and -40 C

With 200 ohm summer loads the 31-ones headroom run at 2.375 V and -40 C left a conducting h1 tap device at 0.289 V Vce. The tap bases come from D-level latch outputs whose high level is vcc, while the tap collectors sit on the summer output, which falls by the main pair drop and by every DAC current on that side. Loads of 170 ohm, with the degeneration cut to keep the gain, raised the lowest tap Vce to 0.365 V. The L1 tails still reach 0.289 V at the clock crossings against 0.3 V, because the tail node follows the clock common mode one Vbe below D; four-stripe clock pairs did not help and slowed the latch, so this part stays open.

# ctle2: peaking above the band

With plain switched capacitors across the emitters, ctle2 kept rising until the pair's own emitter resistance stopped it, and the cascade at codes 0 and 0 peaked near 20 GHz with about 10 dB over DC. Each capacitor branch now has a series rppd, sized with the switch resistance so that every branch has the same 8 ps time constant. This puts a pole near 20 GHz into the degeneration, and the peak at full boost moved to about 12 GHz.

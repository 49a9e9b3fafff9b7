# ctle1: boost at code 0 from the tail capacitance

The first cut hung 25 sg13_hv_nmos tail units (200 um of drain) straight on each emitter. Their drain capacitance, about 200 fF an emitter with the off switches, bypassed the 100 ohm half degeneration and put a zero near 8 GHz into the stage at code 0, so code 0 already gave 2.7 dB at 8 GHz and the cascade peaked at 22 GHz. A 200 ohm rppd between each emitter and its tail now hides that capacitance, and because it drops the tail node to about 0.8 V the tails are sg13_lv units from `vbn`. The same change went into ctle2.

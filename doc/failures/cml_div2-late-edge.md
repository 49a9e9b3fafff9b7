# cml_div2: first demultiplexer stage sampling late

With 0.6 mA latches and 0.8 mA followers, the 4 GHz clock crossed 23 ps after the ck90 edge that made it, while the L3 retimer output moves only 8 ps after its own ck0 edge. Because one 4 GHz clock samples both phases, every picosecond of divider delay beyond the retimer clock-to-Q is taken from the phase-0 hold side, which fell to 16 ps at the slow corner (31 ps would be centred). The divider now runs 0.8 mA latches into 375 ohm and 1.2 mA followers, and the hold side is back to 21 to 24 ps across the corners. The demultiplexer latches went from 0.6 to 0.5 mA to pay for part of it and to lighten the clock load.

# cml2cmos: starved tail and weak first inverter

The first converter dropped the followers through 8 squares of rppd at 300 uA, which put the gates of the nmos pair between 0.73 and 0.99 V. With w=2u pair devices the 200 uA tail was left with 0.1 to 0.19 V, far under the 0.25 V that the unit device needs, and a 0.5u first inverter could not pull the 4u/8u output stage across its threshold, so the output stayed low. We cut the shift resistor to 6 squares (gates near 1.0 V at tt, 1.25 V at most at fast), widened the pair to 10u for low overdrive, raised the tail to 400 uA, put an 8u x 8u cap_cmim across each shift resistor and tapered the buffer 0.7u, 1.2u, 4u. Note that sg13_lv inverters run at about 65 ps for a fan-out of four, so every buffer stage costs real delay at 2 GHz.

* clk_buffer: CML buffer for the 8 GHz I and Q clocks, output shifted to clock level K
.subckt clk_buffer inp inn outp outn vbn vcc vss

* loads
xrlp vcc cp vss rppd w=2u l=0.70u b=0  $ 125 ohm: 300 mV a side at 2.4 mA
xrln vcc cn vss rppd w=2u l=0.70u b=0  $ 125 ohm: 300 mV a side at 2.4 mA

* input pair
xq1 cn inp e vss npn13G2 Nx=1  $ 2.4 mA: inside the 3 mA rating of one stripe; 600 mVppd in switches it fully
xq2 cp inn e vss npn13G2 Nx=1

* tail
* The pair emitters sit near vcc - 1.2 V, so the tail device is kept under 1.32 V by a
* drop resistor in series with it.
xrt e tail vss rppd w=4u l=3.3u b=0  $ 230 ohm: 0.55 V drop at 2.4 mA
xmt tail vbn vss vss sg13_lv_nmos w=4u l=1u m=24  $ 24 units: 2.4 mA

* followers to level K
xqfp vcc cp outp vss npn13G2 Nx=3  $ three stripes: low base charge keeps the rising edge under 15 ps
xqfn vcc cn outn vss npn13G2 Nx=3
xrfp outp fp vss rppd w=4u l=3.62u b=0  $ 250 ohm: 0.65 V drop keeps the source under 1.32 V hot at 2.625 V
xrfn outn fn vss rppd w=4u l=3.62u b=0  $ 250 ohm: 0.65 V drop keeps the source under 1.32 V hot at 2.625 V
xmfp fp vbn vss vss sg13_lv_nmos w=4u l=1u m=26  $ 2.6 mA: falling edge slews about 250 fF of spine and clock pairs at 10 mV/ps
xmfn fn vbn vss vss sg13_lv_nmos w=4u l=1u m=26

* wire loads
xcwp cp vss cparasitic c=4f  $ short collector to follower base
xcwn cn vss cparasitic c=4f  $ short collector to follower base
xcop outp vss cparasitic c=30f  $ clock spine to the latches
xcon outn vss cparasitic c=30f  $ clock spine to the latches
.ends clk_buffer

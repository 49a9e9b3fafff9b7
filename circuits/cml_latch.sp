* cml_latch: HBT CML latch for the L2 and L3 retimers and the demultiplexers
.subckt cml_latch dp dn ckp ckn qp qn vbn vcc vss

* loads
xrlp vcc qp vss rppd w=2u l=1.01u b=0  $ 167 ohm: 300 mV a side at 1.8 mA
xrln vcc qn vss rppd w=2u l=1.01u b=0  $ 167 ohm: 300 mV a side at 1.8 mA

* track pair
xq1 qn dp et vss npn13G2 Nx=1  $ one stripe keeps the load on the driving latch small; peaks at 2.71 mA on the clock edge
xq2 qp dn et vss npn13G2 Nx=1  $ matches xq1

* hold pair
xq3 qn qp eh vss npn13G2 Nx=2  $ two stripes: one reached 3.08 mA as the hold pair takes over
xq4 qp qn eh vss npn13G2 Nx=2  $ matches xq3

* clock pair
xq5 et ckp tail vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xq6 eh ckn tail vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT

* tail
* On the clock edge the track pair carries the tail current and the recharge of the tail
* node, so the tail is 1.8 mA and its fingers share drains to nearly halve the drain area there.
xmt tail vbn vss vss sg13_lv_nmos w=72u l=1u ng=18  $ 18 units: 1.8 mA

* wire loads
xcwp qp vss cparasitic c=12f  $ output wire to the next latch, a tap pair and the demultiplexer
xcwn qn vss cparasitic c=12f  $ output wire to the next latch, a tap pair and the demultiplexer
xcwt et vss cparasitic c=2f  $ short internal node
xcwh eh vss cparasitic c=2f  $ short internal node
.ends cml_latch

* cml_latch: HBT CML latch for the L2 and L3 retimers and the demultiplexers
.subckt cml_latch dp dn ckp ckn qp qn vbn vcc vss

* loads
xrlp vcc qp vss rppd w=2u l=0.88u b=0  $ 150 ohm: 300 mV a side at 2 mA
xrln vcc qn vss rppd w=2u l=0.88u b=0  $ 150 ohm: 300 mV a side at 2 mA

* track pair
xq1 qn dp et vss npn13G2 Nx=1  $ one stripe keeps the load on the driving latch small; peaks at 3.18 mA on the clock edge
xq2 qp dn et vss npn13G2 Nx=1  $ matches xq1

* hold pair
xq3 qn qp eh vss npn13G2 Nx=2  $ two stripes: one reached 3.08 mA as the hold pair takes over
xq4 qp qn eh vss npn13G2 Nx=2  $ matches xq3

* clock pair
xq5 et ckp tail vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xq6 eh ckn tail vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT

* tail
xmt tail vbn vss vss sg13_lv_nmos w=4u l=1u m=20  $ 20 units: 2 mA

* wire loads
xcwp qp vss cparasitic c=12f  $ output wire to the next latch, a tap pair and the demultiplexer
xcwn qn vss cparasitic c=12f  $ output wire to the next latch, a tap pair and the demultiplexer
xcwt et vss cparasitic c=2f  $ short internal node
xcwh eh vss cparasitic c=2f  $ short internal node
.ends cml_latch

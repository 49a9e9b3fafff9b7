* cml_div2: free-running CML divide-by-two, outputs at clock level K and data level D
.subckt cml_div2 ckp ckn qp qn qdp qdn vbn vcc vss

* There is no reset. The operating point is often the metastable state (qdp = qdn),
* which the holding latch leaves on rounding noise within a few hundred ps. A bench
* that needs a defined start sets an .ic on qdp as the random power-up state.

* master latch, transparent while ckn is high
xrmp vcc mp vss rppd w=1u l=1.19u b=0  $ 375 ohm: 300 mV a side at 0.8 mA
xrmn vcc mn vss rppd w=1u l=1.19u b=0  $ 375 ohm: 300 mV a side at 0.8 mA
xqm1 mn qdn mt vss npn13G2 Nx=1  $ slave output fed back crossed: the inversion of the loop
xqm2 mp qdp mt vss npn13G2 Nx=1
xqm3 mn mp mh vss npn13G2 Nx=1  $ hold pair as large as the track pair: hold gain above 1
xqm4 mp mn mh vss npn13G2 Nx=1
xqm5 mt ckn mtail vss npn13G2 Nx=1  $ one stripe for 0.8 mA
xqm6 mh ckp mtail vss npn13G2 Nx=1
xmm mtail vbn vss vss sg13_lv_nmos w=4u l=1u m=8  $ 8 units: 0.8 mA

* slave latch, transparent while ckp is high
xrsp vcc qdp vss rppd w=1u l=1.19u b=0  $ 375 ohm: 300 mV a side at 0.8 mA
xrsn vcc qdn vss rppd w=1u l=1.19u b=0  $ 375 ohm: 300 mV a side at 0.8 mA
xqs1 qdn mp st vss npn13G2 Nx=1  $ same size as the master
xqs2 qdp mn st vss npn13G2 Nx=1
xqs3 qdn qdp sh vss npn13G2 Nx=1
xqs4 qdp qdn sh vss npn13G2 Nx=1
xqs5 st ckp stail vss npn13G2 Nx=1
xqs6 sh ckn stail vss npn13G2 Nx=1
xms stail vbn vss vss sg13_lv_nmos w=4u l=1u m=8  $ 8 units: 0.8 mA

* followers to level K
xqfp vcc qdp qp vss npn13G2 Nx=1  $ one stripe for 1.2 mA
xqfn vcc qdn qn vss npn13G2 Nx=1
xrfp qp fp vss rppd w=2u l=3.3u b=0  $ 460 ohm: 0.55 V drop keeps the source under 1.32 V
xrfn qn fn vss rppd w=2u l=3.3u b=0  $ 460 ohm: 0.55 V drop keeps the source under 1.32 V
xmfp fp vbn vss vss sg13_lv_nmos w=4u l=1u m=12  $ 1.2 mA: the follower delay sets the sampling point of the first demultiplexer stage
xmfn fn vbn vss vss sg13_lv_nmos w=4u l=1u m=12

* wire loads
xcmp mp vss cparasitic c=3f  $ master to slave, short
xcmn mn vss cparasitic c=3f  $ master to slave, short
xcsp qdp vss cparasitic c=5f  $ slave back to master and to the converter
xcsn qdn vss cparasitic c=5f  $ slave back to master and to the converter
xcop qp vss cparasitic c=25f  $ clock spine to the demultiplexers
xcon qn vss cparasitic c=25f  $ clock spine to the demultiplexers
.ends cml_div2

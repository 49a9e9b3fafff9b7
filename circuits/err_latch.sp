* err_latch: error slicer on the phase-0 summer output, signed threshold and trim
.subckt err_latch inp inn ckp ckn qp qn thp thn trp trn vbn vbnh vcc vss

* preamplifier: loads
xrcm vcc pt vss rppd w=12u l=0.5u b=0  $ 17 ohm: the tail's 1.4 mA lowers the loads by 24 mV, so xqpa stays at 1.48 V Vce or less with full-scale taps at 2.375 V and -40 C
xrpp pt pp vss rppd w=2u l=1.27u b=0  $ 200 ohm: keeps the latch inputs above vcc - 0.5 V with the threshold at full scale
xrpn pt pn vss rppd w=2u l=1.27u b=0  $ 200 ohm

* preamplifier: degenerated pair
* One tail behind the two emitter resistors: a tail device on each emitter put its 56 um
* of drain on the degeneration, and the pair's 17% overshoot in the middle of a UI moved
* the decision with the bit before (doc/failures/err_latch-threshold-memory.md).
xqpa pn inp epa vss npn13G2 Nx=1  $ 0.7 mA a side
xqpb pp inn epb vss npn13G2 Nx=1  $ 0.7 mA a side
xrdega epa et0 vss rppd w=1u l=1.88u b=0  $ 550 ohm: with its twin, 1.01 mA of threshold balances about 590 mV at s0, 350 mV at the summer input at the highest gain
xrdegb epb et0 vss rppd w=1u l=1.88u b=0  $ 550 ohm
xmpt et0 vbnh vss vss sg13_hv_nmos w=8u l=1u m=14  $ 1.4 mA: linear past the full threshold of 0.5 mA a side; 0.39 V under the emitters leaves it 0.74 V or more (make headroom)

* threshold and trim cascodes
* the DAC outputs carry about 100 fF each; straight on pp and pn they made the preamplifier
* cross 29 ps after s0, so the DACs sink through common-base devices instead
xqcthp pp cb cthp vss npn13G2 Nx=1  $ up to 1.01 mA, Vce about 1 V
xqcthn pn cb cthn vss npn13G2 Nx=1  $ up to 1.01 mA
xqctrp pp cb ctrp vss npn13G2 Nx=2  $ error trim: 2 of 7 stripes reach the preamplifier
xqctrn pn cb ctrn vss npn13G2 Nx=2  $ error trim: 2 of 7 stripes reach the preamplifier

* trim divider
* the other 5 of 7 stripes dump the trim current into vcc, so the trim step at the summer
* input falls from 3.7 mV to about 1 mV behind the preamplifier's gain of 0.33
xqcdrp vcc cb ctrp vss npn13G2 Nx=5  $ trim dump
xqcdrn vcc cb ctrn vss npn13G2 Nx=5  $ trim dump
xrcb vcc cb vss rppd w=1u l=11u b=0  $ 2.9 kohm at 100 uA: bases 0.3 V below vcc, out of saturation at full threshold
xmcb cb vbnh vss vss sg13_hv_nmos w=8u l=1u  $ one hv tail unit, 100 uA

* threshold and trim wires
xwthp thp cthp vss rsil w=2u l=1u b=0  $ dLev DAC wire; thp lowers pp, so a positive code raises the threshold
xwthn thn cthn vss rsil w=2u l=1u b=0  $ dLev DAC wire
xwtrp trp ctrp vss rsil w=2u l=1u b=0  $ trim DAC wire; a positive code moves the decision as the summer trims do
xwtrn trn ctrn vss rsil w=2u l=1u b=0  $ trim DAC wire

* latch: loads
xrlp vcc qp vss rppd w=2u l=0.88u b=0  $ 150 ohm: 300 mV a side at 2 mA
xrln vcc qn vss rppd w=2u l=0.88u b=0  $ 150 ohm

* latch: track, hold and clock pairs
xq1 qn pp et vss npn13G2 Nx=2  $ two stripes: unlike L2 it loads only the preamplifier
xq2 qp pn et vss npn13G2 Nx=2  $ matches xq1
xq3 qn qp eh vss npn13G2 Nx=2  $ as in cml_latch
xq4 qp qn eh vss npn13G2 Nx=2  $ as in cml_latch
xq5 et ckp tail vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xq6 eh ckn tail vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xmt tail vbn vss vss sg13_lv_nmos w=4u l=1u m=20  $ 2 mA

* wire loads
xcwp qp vss cparasitic c=10f  $ output wire to the subsampler
xcwn qn vss cparasitic c=10f  $ output wire to the subsampler
xcwi_p inp vss cparasitic c=5f  $ tap from the phase-0 summer output
xcwi_n inn vss cparasitic c=5f  $ tap from the phase-0 summer output
.ends err_latch

* ctle2: high-frequency peaking stage, HBT pair with switched emitter capacitance
.subckt ctle2 inp inn outp outn sw0 sw1 sw2 vbn vbnh mute vcc vss

* loads
* 83 ohm at 3 mA a side, output common mode vcc - 0.25 V for the summer bases
xrlp vcc outp vss rppd w=6u l=1.646u b=0
xrln vcc outn vss rppd w=6u l=1.646u b=0

* input pair
* Nx=4 keeps the extrinsic emitter resistance (7 ohm) well under the 72.7 ohm half degeneration
xq1 outn inp ep vss npn13G2 Nx=4
xq2 outp inn en vss npn13G2 Nx=4

* emitter degeneration
* 2 x 72.7 ohm sets the DC gain near -0.9 dB and a peaking ceiling of about 4
xrdp ep em vss rppd w=6u l=1.410u b=0
xrdn em en vss rppd w=6u l=1.410u b=0

* tail
* one tail at the degeneration midpoint, as in ctle1; 64 ohm keeps the tail node near 0.77 V
* 60 units: 3 mA a side for 600 mVppd into the summer
xrs em tail vss rppd w=12u l=2.672u b=0
xmt tail vbn vss vss sg13_lv_nmos w=4u l=1u m=60

* mute steering
* as in ctle1; ctle1 is muted too, so the bases here stand 0.35 V above a quiet input
* and the steering emitters can afford a resistor that keeps the lv tails under 1.2 V
xqmp outn mbp qp vss npn13G2 Nx=2  $ 1.5 mA a stripe under mute, half the 3 mA rating
xqmn outp mbn qn vss npn13G2 Nx=2  $ matches xqmp
xrqp qp ep vss rppd w=12u l=0.652u b=0  $ 20 ohm: tail node 1.14 V under mute at 2.625 V and 105 C, 1.19 V without
xrqn qn en vss rppd w=12u l=0.652u b=0  $ matches xrqp
xrmp1 inp mbp vss rhigh w=0.5u l=70u b=0  $ 228 kohm over 124 kohm: steering Vbe 0.28 to 0.33 V in mission
xrmp2 mbp ep vss rhigh w=0.5u l=38u b=0  $ lower half of the divider
xrmn1 inn mbn vss rhigh w=0.5u l=70u b=0  $ matches xrmp1
xrmn2 mbn en vss rhigh w=0.5u l=38u b=0  $ matches xrmp2
xmib muteb mute vcc vcc sg13_hv_pmos w=1u l=0.45u  $ static gate, minimum drive
xmin muteb mute vss vss sg13_hv_nmos w=0.5u l=0.45u  $ static gate, minimum drive
xmup mbp muteb vcc vcc sg13_hv_pmos w=8u l=0.45u  $ base and divider current, 27 mV under vcc at slow
xmun mbn muteb vcc vcc sg13_hv_pmos w=8u l=0.45u  $ matches xmup

* fixed branch
* Every RC branch across the emitters has the same 6 ps time constant, and the bank is
* small beside the fixed branch (13 x 2^k fF against 158 fF), so the code moves the zero
* only from 4.9 to 3.7 GHz at tt. The window of 3 to 6 GHz leaves no more, because
* the zeros move by 0.84 to 1.19 times over the corners.
xrfp ep fp vss rppd w=12u l=0.606u b=0
xcf fp fn cap_cmim w=10.22u l=10.22u
xrfn fn en vss rppd w=12u l=0.606u b=0

* boost bank
* binary in R and C with the switch resistance counted in R, switch channel held
* at vss by rhigh so that it sees the full vcc gate drive
xrb0p ep b0p vss rppd w=2u l=1.105u b=0
xcb0p b0p s0p cap_cmim w=4.11u l=4.11u
xms0 s0p sw0 s0n vss sg13_hv_nmos w=16u l=0.45u ng=2
xcb0n s0n b0n cap_cmim w=4.11u l=4.11u
xrb0n b0n en vss rppd w=2u l=1.105u b=0
xrh0p s0p vss vss rhigh w=0.5u l=7.4u b=0
xrh0n s0n vss vss rhigh w=0.5u l=7.4u b=0

xrb1p ep b1p vss rppd w=4u l=1.100u b=0
xcb1p b1p s1p cap_cmim w=5.83u l=5.83u
xms1 s1p sw1 s1n vss sg13_hv_nmos w=32u l=0.45u ng=4
xcb1n s1n b1n cap_cmim w=5.83u l=5.83u
xrb1n b1n en vss rppd w=4u l=1.100u b=0
xrh1p s1p vss vss rhigh w=0.5u l=7.4u b=0
xrh1n s1n vss vss rhigh w=0.5u l=7.4u b=0

xrb2p ep b2p vss rppd w=8u l=1.107u b=0
xcb2p b2p s2p cap_cmim w=8.27u l=8.27u
xms2 s2p sw2 s2n vss sg13_hv_nmos w=64u l=0.45u ng=8
xcb2n s2n b2n cap_cmim w=8.27u l=8.27u
xrb2n b2n en vss rppd w=8u l=1.107u b=0
xrh2p s2p vss vss rhigh w=0.5u l=7.4u b=0
xrh2n s2n vss vss rhigh w=0.5u l=7.4u b=0

* wire loads
xcwop outp vss cparasitic c=10f
xcwon outn vss cparasitic c=10f
xcwep ep vss cparasitic c=3f
xcwen en vss cparasitic c=3f

.ends ctle2

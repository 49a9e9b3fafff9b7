* ctle1: low-frequency shelf equaliser, HBT pair with a switched RC bank
.subckt ctle1 inp inn outp outn sw0 sw1 sw2 vbn vbnh mute vcc vss

* loads
* 100 ohm at 2.5 mA a side puts the output common mode at vcc - 0.25 V
xrlp vcc outp vss rppd w=6u l=2.038u b=0
xrln vcc outn vss rppd w=6u l=2.038u b=0

* input pair
* Nx=4: 7 ohm extrinsic emitter resistance, so the shelf is set by the bank
xq1 outn inp ep vss npn13G2 Nx=4
xq2 outp inn en vss npn13G2 Nx=4

* emitter degeneration
* 2 x 180 ohm puts the DC gain at -5.6 dB, so that a run of ones at full swing stays
* inside the summer's linear range (cascade -6.4 dB, 212 mV at the summer input at tt)
xrdp ep em vss rppd w=3u l=1.815u b=0
xrdn em en vss rppd w=3u l=1.815u b=0

* tails
* 200 ohm between each emitter and its tail hides the tail drain capacitance from
* the emitter and drops the tail node to about 0.8 V, so sg13_lv units from vbn can be used
* 25 units: 2.5 mA a side
xrsp ep tp vss rppd w=6u l=4.35u b=0
xrsn en tn vss rppd w=6u l=4.35u b=0
xmtp tp vbn vss vss sg13_lv_nmos w=4u l=1u m=25
xmtn tn vbn vss vss sg13_lv_nmos w=4u l=1u m=25

* mute steering
* Under mute both steering bases go to vcc, so each tail leaves the input pair for its own
* load and the outputs keep the mission common mode. In mission the bases sit 0.3 V above
* the emitters: a steering HBT at zero or reverse Vbe makes Newton fail from the seed in
* make ctle-ac, which then steps all 128 points (102 against 16 CPU s at tt).
xqmp outn mbp ep vss npn13G2 Nx=2  $ 1.7 mA a stripe under mute with the tail load; Nx=4 left more at slow (0.54 against 0.43 mV)
xqmn outp mbn en vss npn13G2 Nx=2  $ matches xqmp
xrmp1 inp mbp vss rhigh w=0.5u l=70u b=0  $ 228 kohm over 124 kohm: steering Vbe 0.27 to 0.33 V in mission
xrmp2 mbp ep vss rhigh w=0.5u l=38u b=0  $ lower half of the divider
xrmn1 inn mbn vss rhigh w=0.5u l=70u b=0  $ matches xrmp1
xrmn2 mbn en vss rhigh w=0.5u l=38u b=0  $ matches xrmp2
xmib muteb mute vcc vcc sg13_hv_pmos w=1u l=0.45u  $ static gate, minimum drive
xmin muteb mute vss vss sg13_hv_nmos w=0.5u l=0.45u  $ static gate, minimum drive
xmup mbp muteb vcc vcc sg13_hv_pmos w=16u l=0.45u  $ base and divider current, 14 mV under vcc at slow; 8u left 29 mV, 2u 88 mV
xmun mbn muteb vcc vcc sg13_hv_pmos w=16u l=0.45u  $ matches xmup

* mute tail load
* Under mute the emitters follow the steering bases up by about 0.3 V, and the lv tails
* with them (1.30 V at 2.625 V and 105 C). Each tail node then gets a switch to vss that
* draws about 1 mA more through the 200 ohm above it. The outputs drop by 0.1 V, which
* only cuts ctle2's input pair off further. The switch is the resistor, because any
* device on the tail node moves the boost, and a resistor in series added 0.03 dB.
xmqp tp mute vss vss sg13_hv_nmos w=3u l=0.45u  $ tail node 1.12 V at 2.625 V and 105 C; 8u behind 800 ohm moved the boost at 8 GHz by 0.1 dB
xmqn tn mute vss vss sg13_hv_nmos w=3u l=0.45u  $ matches xmqp

* boost bank
* Each bit is a series RC across the emitters, binary in R and C, so every bit
* has the same 2.1 GHz pole and the code sets the height of the shelf (500 ohm,
* 152 fF for bit 0 with the switch). The switch sits at the differential null
* and its channel is held at vss by rhigh, so it sees the full vcc gate drive.
xrb0p ep b0p vss rppd w=2u l=0.846u b=0
xcb0p b0p s0p cap_cmim w=14.2u l=14.2u
xms0 s0p sw0 s0n vss sg13_hv_nmos w=8u l=0.45u
xcb0n s0n b0n cap_cmim w=14.2u l=14.2u
xrb0n b0n en vss rppd w=2u l=0.846u b=0
xrh0p s0p vss vss rhigh w=0.5u l=7.4u b=0
xrh0n s0n vss vss rhigh w=0.5u l=7.4u b=0

xrb1p ep b1p vss rppd w=4u l=0.84u b=0
xcb1p b1p s1p cap_cmim w=20.1u l=20.1u
xms1 s1p sw1 s1n vss sg13_hv_nmos w=16u l=0.45u ng=2
xcb1n s1n b1n cap_cmim w=20.1u l=20.1u
xrb1n b1n en vss rppd w=4u l=0.84u b=0
xrh1p s1p vss vss rhigh w=0.5u l=7.4u b=0
xrh1n s1n vss vss rhigh w=0.5u l=7.4u b=0

xrb2p ep b2p vss rppd w=8u l=0.84u b=0
xcb2p b2p s2p cap_cmim w=28.4u l=28.4u
xms2 s2p sw2 s2n vss sg13_hv_nmos w=32u l=0.45u ng=4
xcb2n s2n b2n cap_cmim w=28.4u l=28.4u
xrb2n b2n en vss rppd w=8u l=0.84u b=0
xrh2p s2p vss vss rhigh w=0.5u l=7.4u b=0
xrh2n s2n vss vss rhigh w=0.5u l=7.4u b=0

* wire loads
xcwop outp vss cparasitic c=5f
xcwon outn vss cparasitic c=5f
xcwep ep vss cparasitic c=3f
xcwen en vss cparasitic c=3f

.ends ctle1

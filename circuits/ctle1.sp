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
* 2 x 176 ohm puts the DC gain at -5.9 dB, so that a run of ones at full swing stays
* inside the summer's linear range (cascade -6.3 dB at fast, where the summer compresses first)
* The halves carry the tail current, so they are 6u wide like the loads.
xrdp ep em vss rppd w=6u l=3.796u b=0
xrdn em en vss rppd w=6u l=3.796u b=0

* tail
* One tail at the degeneration midpoint, a differential null, so its drain capacitance
* adds no boost. Split tails behind 200 ohm each gave 3.4 dB at 8 GHz at code 0 by themselves.
* 12 ohm keeps the tail node where the split tails had it, about 0.77 V at tt.
* 50 units: 2.5 mA a side
xrs em tail vss rppd w=20u l=0.654u b=0
xmt tail vbn vss vss sg13_lv_nmos w=4u l=1u m=50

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
* Under mute the emitters follow the steering bases up by about 0.3 V, and the lv tail
* with them (1.30 V at 2.625 V and 105 C). The tail node then gets a switch to vss that
* draws about 1.8 mA more through the degeneration halves and the 12 ohm. The outputs
* drop by 0.1 V, which only cuts ctle2's input pair off further. The switch needs no
* resistor of its own, because the tail node carries no difference.
xmq tail mute vss vss sg13_hv_nmos w=6u l=0.45u

* boost bank
* Bit k is a series RC across the emitters of 750/2^k ohm with the switch, and each
* bit alone puts the zero at 1.2 GHz (tt), so its capacitor grows less than its
* conductance: 133, 192 and 256 fF. With all three bits the zero falls to 0.63 GHz.
* Equal time constants would have spread the zeros 3.5:1 over the codes, and the 0.5
* to 1.5 GHz window leaves 1.9:1 once rppd and cap_cmim move over the corners.
* The switch sits at the differential null and its channel is held at vss by rhigh,
* so it sees the full vcc gate drive.
xrb0p ep b0p vss rppd w=2u l=1.813u b=0
xcb0p b0p s0p cap_cmim w=13.25u l=13.25u
xms0 s0p sw0 s0n vss sg13_hv_nmos w=8u l=0.45u
xcb0n s0n b0n cap_cmim w=13.25u l=13.25u
xrb0n b0n en vss rppd w=2u l=1.813u b=0
xrh0p s0p vss vss rhigh w=0.5u l=7.4u b=0
xrh0n s0n vss vss rhigh w=0.5u l=7.4u b=0

xrb1p ep b1p vss rppd w=4u l=1.810u b=0
xcb1p b1p s1p cap_cmim w=15.95u l=15.95u
xms1 s1p sw1 s1n vss sg13_hv_nmos w=16u l=0.45u ng=2
xcb1n s1n b1n cap_cmim w=15.95u l=15.95u
xrb1n b1n en vss rppd w=4u l=1.810u b=0
xrh1p s1p vss vss rhigh w=0.5u l=7.4u b=0
xrh1n s1n vss vss rhigh w=0.5u l=7.4u b=0

xrb2p ep b2p vss rppd w=8u l=1.801u b=0
xcb2p b2p s2p cap_cmim w=18.41u l=18.41u
xms2 s2p sw2 s2n vss sg13_hv_nmos w=32u l=0.45u ng=4
xcb2n s2n b2n cap_cmim w=18.41u l=18.41u
xrb2n b2n en vss rppd w=8u l=1.801u b=0
xrh2p s2p vss vss rhigh w=0.5u l=7.4u b=0
xrh2n s2n vss vss rhigh w=0.5u l=7.4u b=0

* wire loads
xcwop outp vss cparasitic c=5f
xcwon outn vss cparasitic c=5f
xcwep ep vss cparasitic c=3f
xcwen en vss cparasitic c=3f

.ends ctle1

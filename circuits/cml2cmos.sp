* cml2cmos: CML (level D) to CMOS converter
.subckt cml2cmos inp inn out vbn vcc vdd vss

* level shift
* Each gate hangs from its CML input through a resistor whose current sink follows
* (vcc - vdd) / R, so the gates sit a fixed drop under vdd whatever vcc does and no
* follower is needed. The sinks load the CML stage with their 50 uA only.
xr1 inp sp vss rhigh w=0.5u l=9.6u b=0  $ 26 kohm: about 1.3 V of shift at 50 uA
xr2 inn sn vss rhigh w=0.5u l=9.6u b=0
xc1 inp sp cap_cmim w=8u l=8u  $ 96 fF, twice the gate load: carries the edges past the resistor
xc2 inn sn cap_cmim w=8u l=8u
* The capacitors give the gates about three quarters of an input step and the resistors
* bring them to all of it in about 3 ns, which delayed the first edge after 31 equal bits
* by 60 ps. xr4 takes the resting difference down to the same share.
xr4 sp sn vss rhigh w=0.5u l=44u b=0  $ 120 kohm: within 10 ps after 31 equal bits
xm1 sp bs vss vss sg13_lv_nmos w=2u l=1u  $ mirror of xm14
xm2 sn bs vss vss sg13_lv_nmos w=2u l=1u

* shift reference
* The source of xm15 sits one Vsg above g, which sits one Vsg under vdd, so t stays a
* fixed 0.14 to 0.19 V under vdd and xr3 carries about (vcc - vdd) / R into xm14.
xr3 vcc t vss rhigh w=0.5u l=10.8u b=0  $ 1.13 times xr1: gates at 0.95 V (tt), 0.91 to 0.95 V (1.14 V, 105 C)
xm15 bs g t t sg13_lv_pmos w=20u l=0.5u  $ own well, so that its Vsb matches xm16
xm16 g g vdd vdd sg13_lv_pmos w=40u l=0.5u  $ wide: low overdrive keeps xm15 saturated
xm17 g vbn vss vss sg13_lv_nmos w=4u l=1u  $ one unit: 100 uA
xm14 bs bs vss vss sg13_lv_nmos w=2u l=1u

* differential amplifiers
* Two mirror amplifiers with crossed inputs. A mirror output rises slower than it falls, and
* the two do so on opposite edges, so each cross-coupled stage below lets the fast edge of
* one side pull the slow one. This keeps clk2g at 48 to 53% from ss at 1.14 V to ff at 1.26 V.
xm3 a sn tail vss sg13_lv_nmos w=10u l=0.13u  $ wide pair: low overdrive keeps 0.25 V on the tail at slow
xm4 b sp tail vss sg13_lv_nmos w=10u l=0.13u
xm5 tail vbn vss vss sg13_lv_nmos w=4u l=1u m=4  $ 4 units: 400 uA
xm6 a a vdd vdd sg13_lv_pmos w=16u l=0.13u  $ wide mirror: a low Vsg leaves the pair out of triode at 1.14 V
xm7 b a vdd vdd sg13_lv_pmos w=16u l=0.13u
xm18 a2 sp tail2 vss sg13_lv_nmos w=10u l=0.13u
xm19 b2 sn tail2 vss sg13_lv_nmos w=10u l=0.13u
xm20 tail2 vbn vss vss sg13_lv_nmos w=4u l=1u m=4  $ full 400 uA: at 200 uA the slow delay grows 65 ps
xm21 a2 a2 vdd vdd sg13_lv_pmos w=16u l=0.13u
xm22 b2 a2 vdd vdd sg13_lv_pmos w=16u l=0.13u

* output buffer
xm8 c b vss vss sg13_lv_nmos w=0.7u l=0.13u  $ pmos ratio puts the threshold mid-way on the mirror output
xm9 c b vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xm23 c2 b2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xm24 c2 b2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xm25 c c2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ cross-coupled at a third of xm8 and xm9
xm26 c c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm27 c2 c vss vss sg13_lv_nmos w=0.3u l=0.13u
xm28 c2 c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm10 d c vss vss sg13_lv_nmos w=3u l=0.13u  $ n to p ratio centres the duty cycle
xm11 d c vdd vdd sg13_lv_pmos w=4.4u l=0.13u
xm29 d2 c2 vss vss sg13_lv_nmos w=3u l=0.13u
xm30 d2 c2 vdd vdd sg13_lv_pmos w=4.4u l=0.13u
xm31 d d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm32 d d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm33 d2 d vss vss sg13_lv_nmos w=0.5u l=0.13u
xm34 d2 d vdd vdd sg13_lv_pmos w=1u l=0.13u
xm12 out d vss vss sg13_lv_nmos w=10u l=0.13u  $ drives the whole clk2g net, about 250 fF
xm13 out d vdd vdd sg13_lv_pmos w=22u l=0.13u
xm35 out2 d2 vss vss sg13_lv_nmos w=3u l=0.13u  $ the complement, unloaded
xm36 out2 d2 vdd vdd sg13_lv_pmos w=6.6u l=0.13u
xm37 out out2 vss vss sg13_lv_nmos w=1u l=0.13u
xm38 out out2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm39 out2 out vss vss sg13_lv_nmos w=1u l=0.13u
xm40 out2 out vdd vdd sg13_lv_pmos w=2u l=0.13u
xcw1 sp vss cparasitic c=3f
xcw2 sn vss cparasitic c=3f
xcw3 out vss cparasitic c=10f
.ends cml2cmos

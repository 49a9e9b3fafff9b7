* cml2cmos: CML (level D) to CMOS converter
.subckt cml2cmos inp inn out vbn vcc vdd vss

* level shift
xq1 vcc inp ep vss npn13G2 Nx=1  $ one stripe at 0.3 mA
xq2 vcc inn en vss npn13G2 Nx=1
* a 2:1 rppd divider puts the pair's gates at two thirds of the follower output, which keeps them
* under 1.32 V at 2.625 V and 105 C, where a fixed shift current left them at 1.34 V
xr1 ep sp vss rppd w=1u l=6u b=0  $ 1.6 kohm
xr2 en sn vss rppd w=1u l=6u b=0
xr3 sp vss vss rppd w=1u l=12u b=0  $ 3.2 kohm, about 0.3 mA
xr4 sn vss vss rppd w=1u l=12u b=0
* Speed-up capacitors go from the follower's base, so that the CML stage's load charges the
* gate on each edge. Across the upper resistor they drew up to 0.37 mA from the follower on
* a falling edge from cml_div2 and cut it off. From the base it keeps 86% of its bias or more.
xc1 inp sp cap_cmim w=8u l=8u  $ 96 fF, four times the gate load: peaks the gates on each edge
xc2 inn sn cap_cmim w=8u l=8u

* differential amplifier
xm3 a sn tail vss sg13_lv_nmos w=10u l=0.13u  $ wide pair: low overdrive keeps 0.2 V on the tail at slow
xm4 b sp tail vss sg13_lv_nmos w=10u l=0.13u
xm5 tail vbn vss vss sg13_lv_nmos w=4u l=1u m=4  $ 4 units: 400 uA
* wide mirror: a low Vsg leaves the pair out of triode at 1.14 V, which keeps the duty cycle flat over corners
xm6 a a vdd vdd sg13_lv_pmos w=16u l=0.13u
xm7 b a vdd vdd sg13_lv_pmos w=16u l=0.13u

* output buffer
xm8 c b vss vss sg13_lv_nmos w=0.7u l=0.13u  $ pmos ratio sets the threshold on b and centres the clock duty cycle
xm9 c b vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xm10 d c vss vss sg13_lv_nmos w=3u l=0.13u  $ strong pull-down, weak pull-up: lengthens the output high phase
xm11 d c vdd vdd sg13_lv_pmos w=4u l=0.13u
xm12 out d vss vss sg13_lv_nmos w=10u l=0.13u  $ drives the whole clk2g net, about 250 fF
xm13 out d vdd vdd sg13_lv_pmos w=22u l=0.13u
xcw1 sp vss cparasitic c=3f
xcw2 sn vss cparasitic c=3f
xcw3 out vss cparasitic c=10f
.ends cml2cmos

* cmos_deser18_input: input stage of cmos_deser18 as a load
.subckt cmos_deser18_input din clk2g vdd vss

* the input devices of cmos_deser18, sized as there
xdin dinb din vss vss sg13_lv_nmos w=0.5u l=0.13u
xdip dinb din vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xcin ckd clk2g vss vss sg13_lv_nmos w=3u l=0.13u
xcip ckd clk2g vdd vdd sg13_lv_pmos w=6.6u l=0.13u

* fan-out of the missing devices
* first shift flop's input pair, 0.9 um of gate
xcl1 dinb vss cparasitic c=1f
* two flops' clock gates and the shift clock inverter (12.9 um) and 5 fF of wire
xcl2 ckd vss cparasitic c=22f
.ends cmos_deser18_input

* lvl_shift: static 1.2 V to 2.5 V level shifter
.subckt lvl_shift in out outb vdd vcc vss

* input buffer on vdd
xmi1_p inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2_p inbuf inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi2_n inbuf inb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* cross-coupled stage
* pull-downs see only vdd on their gates, so they are made six times wider than the pmos loads
xmpd_a xa inbuf vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xmpd_b xb inb vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xmpu_a xa xb vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
xmpu_b xb xa vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1

* output inverters on vcc
* xa is low while in is high, so its inverter gives out
xmo_p out xa vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xmo_n out xa vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmob_p outb xb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xmob_n outb xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcw_out out vss cparasitic c=20f
xcw_outb outb vss cparasitic c=20f
.ends lvl_shift

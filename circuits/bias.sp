* bias: tail gate voltages, DAC references and PTAT trim references
.subckt bias iref vbn vbnh ir_t1_0 ir_t1_1 ir_t2_0 ir_t2_1 ir_t3_0 ir_t3_1 ir_dlev ir_tr0 ir_tr1 ir_tre vcc vdd vss

* input stack
* the pin sits one hv Vgs above vbn (1.66 V at tt), so the hv diode on top also
* gives the gate of every nmos cascode below; same size as the mirror cascodes
xmin_cas iref iref nref vss sg13_hv_nmos w=10u l=0.5u ng=2
* unit tail device as a diode: vbn by construction
xmin_ref nref nref vss vss sg13_lv_nmos w=4u l=1u ng=1

* vbn distribution
* 20 kohm into 3.75 pF plus about 6 pF of tail gates keeps tail kickback off the reference
xrvbn nref vbn vss rhigh w=0.5u l=7u b=0
xcvbn vbn vss cap_cmim w=50u l=50u
xcwvbn vbn vss cparasitic c=200f

* 100 uA into the pmos reference
* cascode at the input stack density holds the mirror at the reference Vds
xmm_ref nmir nref vss vss sg13_lv_nmos w=4u l=1u ng=1
xmm_cas pref iref nmir vss sg13_hv_nmos w=10u l=0.5u ng=2
* 25 units of 4 uA; l=2u for mirror accuracy across 1 V of Vsd
xmp_ref pref pref vcc vcc sg13_hv_pmos w=2u l=2u m=25

* vbnh
xmp_h nh pref vcc vcc sg13_hv_pmos w=2u l=2u m=25
* hv unit tail device as a diode
xmh_ref nh nh vss vss sg13_hv_nmos w=8u l=1u ng=1
xrvbnh nh vbnh vss rhigh w=0.5u l=7u b=0
xcvbnh vbnh vss cap_cmim w=50u l=50u
xcwvbnh vbnh vss cparasitic c=150f

* DAC references
* 4 uA pmos units; each output feeds the hv diode of an idac, about 1.7 V
* 64 uA for h1 and dLev
xmp_t1_0 ir_t1_0 pref vcc vcc sg13_hv_pmos w=2u l=2u m=16
xmp_t1_1 ir_t1_1 pref vcc vcc sg13_hv_pmos w=2u l=2u m=16
xmp_dlev ir_dlev pref vcc vcc sg13_hv_pmos w=2u l=2u m=16
* 32 uA for h2
xmp_t2_0 ir_t2_0 pref vcc vcc sg13_hv_pmos w=2u l=2u m=8
xmp_t2_1 ir_t2_1 pref vcc vcc sg13_hv_pmos w=2u l=2u m=8
* 20 uA for h3
xmp_t3_0 ir_t3_0 pref vcc vcc sg13_hv_pmos w=2u l=2u m=5
xmp_t3_1 ir_t3_1 pref vcc vcc sg13_hv_pmos w=2u l=2u m=5

* PTAT core
* Vbe(1x) = Vbe(8x) + I R, so I = VT ln 8 / R, about 32 uA at 25 C
* mirror and Early errors enter only through the log of the current ratio
* 4 units at 8 uA: the larger Vsg keeps the 8x collector, pg, low enough for
* Vce under 1.5 V at the fast corner (1.50 V with 8 units)
xmpa ea pg vcc vcc sg13_hv_pmos w=2u l=2u m=4
xmpb pg pg vcc vcc sg13_hv_pmos w=2u l=2u m=4
* 1x diode at 32 uA and 8x unit devices at 4 uA each, far below the fT peak
xqa ea ea vss vss npn13G2 Nx=1
xqb1 pg ea eb vss npn13G2 Nx=1
xqb2 pg ea eb vss npn13G2 Nx=1
xqb3 pg ea eb vss npn13G2 Nx=1
xqb4 pg ea eb vss npn13G2 Nx=1
xqb5 pg ea eb vss npn13G2 Nx=1
xqb6 pg ea eb vss npn13G2 Nx=1
xqb7 pg ea eb vss npn13G2 Nx=1
xqb8 pg ea eb vss npn13G2 Nx=1
* about 56 mV / 32 uA with base current and Early included
xrptat eb vss vss rppd w=1u l=6.5u b=0

* start-up
* with the core off, sux is held low and the pmos pushes current into the 1x diode
* an 8 uA copy of the core current lifts sux to vcc once the loop runs
* weak pull-down, under 1 uA with vdd on its gate
xmsu_dn sux vdd vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xmsu_sense sux pg vcc vcc sg13_hv_pmos w=2u l=2u m=1
xmsu ea sux vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1

* PTAT trim references, 32 uA at 25 C, same units as the core
xmp_tr0 ir_tr0 pg vcc vcc sg13_hv_pmos w=2u l=2u m=4
xmp_tr1 ir_tr1 pg vcc vcc sg13_hv_pmos w=2u l=2u m=4
xmp_tre ir_tre pg vcc vcc sg13_hv_pmos w=2u l=2u m=4
.ends bias

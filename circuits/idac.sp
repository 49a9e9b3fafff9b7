* idac: 6-bit sign-magnitude current DAC
.subckt idac b0 b1 b2 b3 b4 b5 sgn outp outn iref vdd vcc vss

* reference stack
* the hv diode lifts the pin to about 1.7 V, which biases the output cascodes and
* keeps the bias block's pmos near the Vsd of its own diode; it is kept wide so
* that the off cascode's source stays under the lv rating
xmref_cas iref iref nref vss sg13_hv_nmos w=8u l=0.5u ng=2
* four units, so LSB = iref / 4
xmref nref nref vss vss sg13_lv_nmos w=1u l=1u m=4
* holds the source gates when many drains jump at once on a code change
xcref nref vss cap_cmim w=40u l=40u
xcw_iref iref vss cparasitic c=30f

* unit sources, 2^k units on bit k
* 1u x 1u keeps the shared gate small enough to recover from a code change in ns
xmu0 d0 nref vss vss sg13_lv_nmos w=1u l=1u m=1
xmu1 d1 nref vss vss sg13_lv_nmos w=1u l=1u m=2
xmu2 d2 nref vss vss sg13_lv_nmos w=1u l=1u m=4
xmu3 d3 nref vss vss sg13_lv_nmos w=1u l=1u m=8
xmu4 d4 nref vss vss sg13_lv_nmos w=1u l=1u m=16
xmu5 d5 nref vss vss sg13_lv_nmos w=1u l=1u m=32

* bit switches
* 1u of switch per unit: under 70 mV drop at 16 uA a unit
xms0 sum b0 d0 vss sg13_lv_nmos w=1u l=0.13u m=1
xms1 sum b1 d1 vss sg13_lv_nmos w=1u l=0.13u m=2
xms2 sum b2 d2 vss sg13_lv_nmos w=1u l=0.13u m=4
xms3 sum b3 d3 vss sg13_lv_nmos w=1u l=0.13u m=8
xms4 sum b4 d4 vss sg13_lv_nmos w=1u l=0.13u m=16
xms5 sum b5 d5 vss sg13_lv_nmos w=1u l=0.13u m=32
xcw_sum sum vss cparasitic c=15f

* sign switch
* inverter for the outp side; vcc is not used inside the cell
xmsgn_p sgnb sgn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsgn_n sgnb sgn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* wide, so the on side drops under 0.1 V at full scale
xmsw_p cp sgnb sum vss sg13_lv_nmos w=1u l=0.13u m=96
xmsw_n cn sgn sum vss sg13_lv_nmos w=1u l=0.13u m=96

* keep-alive
* a small equal sink on both cascode sources keeps the off side conducting, so no
* node floats at code zero; the two cancel at the tap and trim pairs they feed
xmkeep_p cp nref vss vss sg13_lv_nmos w=1u l=8u  $ about LSB / 8
xmkeep_n cn nref vss vss sg13_lv_nmos w=1u l=8u  $ about LSB / 8

* output cascodes
* 160u, so that its Vgs at full scale stays under that of the pin's diode
* gates on the pin; the off side's source creeps up to about pin - Vth, so the
* reference diode is kept wide to hold that node under the lv rating
xmcas_p outp iref cp vss sg13_hv_nmos w=10u l=0.5u m=16
xmcas_n outn iref cn vss sg13_hv_nmos w=10u l=0.5u m=16
xcw_outp outp vss cparasitic c=20f
xcw_outn outn vss cparasitic c=20f
.ends idac

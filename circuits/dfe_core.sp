* dfe_core: half-rate DFE summers and first latches, h1 loop closed inside
.subckt dfe_core inp inn mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n
+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc vss

* mute
xmmp muteb mute_h vcc vcc sg13_hv_pmos w=1u l=0.45u  $ static gate, minimum drive
xmmn muteb mute_h vss vss sg13_hv_nmos w=0.5u l=0.45u  $ static gate, minimum drive
xmsw inp muteb inn vcc sg13_hv_pmos w=10u l=0.45u ng=2  $ about 750 ohm on, 82% of the CTLE2 difference left by itself; the CTLEs' mute steering does the muting; 10 fF a side when off

* phase 0 summer: loads
xrs0p vcc s0p vss rppd w=2u l=1.04u b=0  $ 170 ohm: small drop for the tap pairs, still 61 mV of trim at the highest gain
xrs0n vcc s0n vss rppd w=2u l=1.04u b=0  $ 170 ohm: small drop for the tap pairs, still 61 mV of trim at the highest gain

* phase 0 summer: main pair
xqm0p s0n inp em0p vss npn13G2 Nx=1  $ 1 mA a side, 1.75 mA peak at full swing
xqm0n s0p inn em0n vss npn13G2 Nx=1  $ 1 mA a side, 1.75 mA peak at full swing
xrd0 em0p em0n vss rppd w=2u l=0.84u b=0  $ 144 ohm between the emitters: gain 1.3, linear to 500 mVppd
xmt0p em0p vbnh vss vss sg13_hv_nmos w=8u l=1u m=10  $ 1 mA; emitter sits above 1.2 V
xmt0n em0n vbnh vss vss sg13_hv_nmos w=8u l=1u m=10  $ 1 mA; emitter sits above 1.2 V

* phase 0 summer: h1 from L1 of phase 1
xq10a s0p d1p t1_0p vss npn13G2 Nx=1  $ straight pair, 1.01 mA full scale
xq10b s0n d1n t1_0p vss npn13G2 Nx=1  $ straight pair, 1.01 mA full scale
xq10c s0n d1p t1_0n vss npn13G2 Nx=1  $ crossed pair, 1.01 mA full scale
xq10d s0p d1n t1_0n vss npn13G2 Nx=1  $ crossed pair, 1.01 mA full scale

* phase 0 summer: h2 from L2 of phase 0
xq20a s0p l2_0p t2_0p vss npn13G2 Nx=1  $ straight pair, 504 uA full scale
xq20b s0n l2_0n t2_0p vss npn13G2 Nx=1  $ straight pair, 504 uA full scale
xq20c s0n l2_0p t2_0n vss npn13G2 Nx=1  $ crossed pair, 504 uA full scale
xq20d s0p l2_0n t2_0n vss npn13G2 Nx=1  $ crossed pair, 504 uA full scale

* phase 0 summer: h3 from L3 of phase 1
xq30a s0p l3_1p t3_0p vss npn13G2 Nx=1  $ straight pair, 315 uA full scale
xq30b s0n l3_1n t3_0p vss npn13G2 Nx=1  $ straight pair, 315 uA full scale
xq30c s0n l3_1p t3_0n vss npn13G2 Nx=1  $ crossed pair, 315 uA full scale
xq30d s0p l3_1n t3_0n vss npn13G2 Nx=1  $ crossed pair, 315 uA full scale

* phase 0 L1: samples on the rising edge of ck0
xrl0p vcc d0p vss rppd w=3u l=0.88u b=0  $ 100 ohm: 300 mV a side at 3 mA, short h1 time constant
xrl0n vcc d0n vss rppd w=3u l=0.88u b=0  $ 100 ohm: 300 mV a side at 3 mA, short h1 time constant
xql0a d0n s0p et0 vss npn13G2 Nx=2  $ 1.5 mA a stripe; one stripe at 3 mA reached +0.61 V internal Vbc
xql0b d0p s0n et0 vss npn13G2 Nx=2  $ matches xql0a
xql0c d0n d0p eh0 vss npn13G2 Nx=2  $ hold pair matches the track pair
xql0d d0p d0n eh0 vss npn13G2 Nx=2  $ hold pair matches the track pair
xql0e et0 ck0n tl0 vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xql0f eh0 ck0p tl0 vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xml0 tl0 vbn vss vss sg13_lv_nmos w=4u l=1u m=30  $ 3 mA

* phase 1 summer: loads
xrs1p vcc s1p vss rppd w=2u l=1.04u b=0  $ 170 ohm: small drop for the tap pairs, still 61 mV of trim at the highest gain
xrs1n vcc s1n vss rppd w=2u l=1.04u b=0  $ 170 ohm: small drop for the tap pairs, still 61 mV of trim at the highest gain

* phase 1 summer: main pair
xqm1p s1n inp em1p vss npn13G2 Nx=1  $ 1 mA a side, 1.75 mA peak at full swing
xqm1n s1p inn em1n vss npn13G2 Nx=1  $ 1 mA a side, 1.75 mA peak at full swing
xrd1 em1p em1n vss rppd w=2u l=0.84u b=0  $ 144 ohm between the emitters: gain 1.3, linear to 500 mVppd
xmt1p em1p vbnh vss vss sg13_hv_nmos w=8u l=1u m=10  $ 1 mA; emitter sits above 1.2 V
xmt1n em1n vbnh vss vss sg13_hv_nmos w=8u l=1u m=10  $ 1 mA; emitter sits above 1.2 V

* phase 1 summer: h1 from L1 of phase 0
xq11a s1p d0p t1_1p vss npn13G2 Nx=1  $ straight pair, 1.01 mA full scale
xq11b s1n d0n t1_1p vss npn13G2 Nx=1  $ straight pair, 1.01 mA full scale
xq11c s1n d0p t1_1n vss npn13G2 Nx=1  $ crossed pair, 1.01 mA full scale
xq11d s1p d0n t1_1n vss npn13G2 Nx=1  $ crossed pair, 1.01 mA full scale

* phase 1 summer: h2 from L2 of phase 1
xq21a s1p l2_1p t2_1p vss npn13G2 Nx=1  $ straight pair, 504 uA full scale
xq21b s1n l2_1n t2_1p vss npn13G2 Nx=1  $ straight pair, 504 uA full scale
xq21c s1n l2_1p t2_1n vss npn13G2 Nx=1  $ crossed pair, 504 uA full scale
xq21d s1p l2_1n t2_1n vss npn13G2 Nx=1  $ crossed pair, 504 uA full scale

* phase 1 summer: h3 from L3 of phase 0
xq31a s1p l3_0p t3_1p vss npn13G2 Nx=1  $ straight pair, 315 uA full scale
xq31b s1n l3_0n t3_1p vss npn13G2 Nx=1  $ straight pair, 315 uA full scale
xq31c s1n l3_0p t3_1n vss npn13G2 Nx=1  $ crossed pair, 315 uA full scale
xq31d s1p l3_0n t3_1n vss npn13G2 Nx=1  $ crossed pair, 315 uA full scale

* phase 1 L1: samples on the falling edge of ck0
xrl1p vcc d1p vss rppd w=3u l=0.88u b=0  $ 100 ohm: 300 mV a side at 3 mA, short h1 time constant
xrl1n vcc d1n vss rppd w=3u l=0.88u b=0  $ 100 ohm: 300 mV a side at 3 mA, short h1 time constant
xql1a d1n s1p et1 vss npn13G2 Nx=2  $ 1.5 mA a stripe; one stripe at 3 mA reached +0.61 V internal Vbc
xql1b d1p s1n et1 vss npn13G2 Nx=2  $ matches xql1a
xql1c d1n d1p eh1 vss npn13G2 Nx=2  $ hold pair matches the track pair
xql1d d1p d1n eh1 vss npn13G2 Nx=2  $ hold pair matches the track pair
xql1e et1 ck0p tl1 vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xql1f eh1 ck0n tl1 vss npn13G2 Nx=2  $ two stripes carry the whole tail current near peak fT
xml1 tl1 vbn vss vss sg13_lv_nmos w=4u l=1u m=30  $ 3 mA

* error latch input copy on the phase 1 summer
* only s0 carries the error latch, so s1 gets the same degenerated pair to keep both phases alike
xrdlp vcc dlp vss rppd w=2u l=1.27u b=0  $ as the error latch preamplifier load
xrdln vcc dln vss rppd w=2u l=1.27u b=0  $ as the error latch preamplifier load
xqdla dln s1p edla vss npn13G2 Nx=1  $ as the error latch preamplifier
xqdlb dlp s1n edlb vss npn13G2 Nx=1  $ as the error latch preamplifier
xrddl edla edlb vss rppd w=1u l=3.96u b=0  $ 1.1 kohm, as the error latch
xmdla edla vbnh vss vss sg13_hv_nmos w=8u l=1u m=7  $ 0.7 mA, as the error latch
xmdlb edlb vbnh vss vss sg13_hv_nmos w=8u l=1u m=7  $ 0.7 mA, as the error latch
xcwdl_p s1p vss cparasitic c=5f  $ as the error latch input wire
xcwdl_n s1n vss cparasitic c=5f  $ as the error latch input wire

* trim wires to the summer outputs
xwtr0p tr0p s0p vss rsil w=2u l=1u b=0  $ about 5 ohm of trim DAC wire; tr0p on the positive side, so a positive code moves s0 negative
xwtr0n tr0n s0n vss rsil w=2u l=1u b=0  $ trim DAC wire
xwtr1p tr1p s1p vss rsil w=2u l=1u b=0  $ trim DAC wire; tr1p on the positive side
xwtr1n tr1n s1n vss rsil w=2u l=1u b=0  $ trim DAC wire

* wire loads
xcwi_p inp vss cparasitic c=12f  $ CTLE2 output wire across both summers
xcwi_n inn vss cparasitic c=12f  $ CTLE2 output wire across both summers
xcw_d0p d0p vss cparasitic c=15f  $ h1 wire from L1 0 to the phase 1 summer, and L2 0
xcw_d0n d0n vss cparasitic c=15f  $ h1 wire from L1 0 to the phase 1 summer, and L2 0
xcw_d1p d1p vss cparasitic c=15f  $ h1 wire from L1 1 to the phase 0 summer, and L2 1
xcw_d1n d1n vss cparasitic c=15f  $ h1 wire from L1 1 to the phase 0 summer, and L2 1
xcw_s0p s0p vss cparasitic c=6f  $ summer to L1 and the tap collectors
xcw_s0n s0n vss cparasitic c=6f  $ summer to L1 and the tap collectors
xcw_s1p s1p vss cparasitic c=6f  $ summer to L1 and the tap collectors
xcw_s1n s1n vss cparasitic c=6f  $ summer to L1 and the tap collectors
.ends dfe_core

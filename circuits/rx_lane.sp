* piatrack-rx lane top
.subckt rx_lane inp inn ck0p ck0n ck90p ck90n iref
+ ctle1_code0 ctle1_code1 ctle1_code2 ctle2_code0 ctle2_code1 ctle2_code2
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6
+ tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlev6
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trime0 trime1 trime2 trime3 trime4 trime5 trime6
+ mute st0 st1 st2 st3 st4 st5 st6 st7 clk2g clk250 clk125 rx_err vct vcc vdd vss

* bias and references
xbias iref vbn vbnh ir_t1_0 ir_t1_1 ir_t2_0 ir_t2_1 ir_t3_0 ir_t3_1 ir_dlev ir_tr0 ir_tr1 ir_tre vcc vdd vss bias

* pads and termination
xinput inp inn vct vcc vss rx_input

* CTLE boost codes to 2.5 V gates
xls_c1_0 ctle1_code0 c1s0 c1s0b vdd vcc vss lvl_shift
xls_c1_1 ctle1_code1 c1s1 c1s1b vdd vcc vss lvl_shift
xls_c1_2 ctle1_code2 c1s2 c1s2b vdd vcc vss lvl_shift
xls_c2_0 ctle2_code0 c2s0 c2s0b vdd vcc vss lvl_shift
xls_c2_1 ctle2_code1 c2s1 c2s1b vdd vcc vss lvl_shift
xls_c2_2 ctle2_code2 c2s2 c2s2b vdd vcc vss lvl_shift
xls_mute mute mute_h mute_hb vdd vcc vss lvl_shift

* equaliser
xctle1 inp inn c1p c1n c1s0 c1s1 c1s2 vbn vbnh mute_h vcc vss ctle1
xctle2 c1p c1n c2p c2n c2s0 c2s1 c2s2 vbn vbnh mute_h vcc vss ctle2

* half-rate DFE: summers, L1, and the h1 loop
xdfe c2p c2n mute_h k0p k0n s0p s0n s1p s1n d0p d0n d1p d1n
+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc vss dfe_core

* retimers: L2 transparent in the half cycle after its L1 samples, L3 in the next
xl2_0 d0p d0n k0p k0n l2_0p l2_0n vbn vcc vss cml_latch
xl3_0 l2_0p l2_0n k0n k0p l3_0p l3_0n vbn vcc vss cml_latch
xl2_1 d1p d1n k0n k0p l2_1p l2_1n vbn vcc vss cml_latch
xl3_1 l2_1p l2_1n k0p k0n l3_1p l3_1n vbn vcc vss cml_latch

* error path on the phase-0 summer
xerr s0p s0n k0n k0p ep en thp thn trep tren vbn vbnh vcc vss err_latch
xsub ep en k0p k0n k2p k2n clk250 rx_err vbn vcc vdd vss err_subsampler

* tap, threshold and trim DACs
xdac_t1_0 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 t1_0p t1_0n ir_t1_0 vdd vcc vss idac
xdac_t1_1 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap1_6 t1_1p t1_1n ir_t1_1 vdd vcc vss idac
xdac_t2_0 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 t2_0p t2_0n ir_t2_0 vdd vcc vss idac
xdac_t2_1 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 tap2_6 t2_1p t2_1n ir_t2_1 vdd vcc vss idac
xdac_t3_0 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 t3_0p t3_0n ir_t3_0 vdd vcc vss idac
xdac_t3_1 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 tap3_5 tap3_6 t3_1p t3_1n ir_t3_1 vdd vcc vss idac
xdac_dlev dlev0 dlev1 dlev2 dlev3 dlev4 dlev5 dlev6 thp thn ir_dlev vdd vcc vss idac
xdac_tr0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 tr0p tr0n ir_tr0 vdd vcc vss idac
xdac_tr1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 tr1p tr1n ir_tr1 vdd vcc vss idac
xdac_tre trime0 trime1 trime2 trime3 trime4 trime5 trime6 trep tren ir_tre vdd vcc vss idac

* clocks: I to the DFE, Q to the divider chain
xck0 ck0p ck0n k0p k0n vbn vcc vss clk_buffer
xck90 ck90p ck90n k90p k90n vbn vcc vss clk_buffer
xdiv4 k90p k90n k4p k4n k4dp k4dn vbn vcc vss cml_div2
xdiv2 k4n k4p k2p k2n k2dp k2dn vbn vcc vss cml_div2

* 1:4 demultiplexers, a tree of three a phase
xdm0 l3_0p l3_0n k4p k4n a0p a0n a1p a1n vbn vcc vss cml_demux12
xdm00 a0p a0n k2p k2n b0p b0n b2p b2n vbn vcc vss cml_demux12
xdm01 a1p a1n k2p k2n b1p b1n b3p b3n vbn vcc vss cml_demux12
xdm1 l3_1p l3_1n k4p k4n a4p a4n a5p a5n vbn vcc vss cml_demux12
xdm10 a4p a4n k2p k2n b4p b4n b6p b6n vbn vcc vss cml_demux12
xdm11 a5p a5n k2p k2n b5p b5n b7p b7n vbn vcc vss cml_demux12

* to CMOS: eight streams and the 2 GHz clock
xc2c0 b0p b0n st0 vbn vcc vdd vss cml2cmos
xc2c1 b1p b1n st1 vbn vcc vdd vss cml2cmos
xc2c2 b2p b2n st2 vbn vcc vdd vss cml2cmos
xc2c3 b3p b3n st3 vbn vcc vdd vss cml2cmos
xc2c4 b4p b4n st4 vbn vcc vdd vss cml2cmos
xc2c5 b5p b5n st5 vbn vcc vdd vss cml2cmos
xc2c6 b6p b6n st6 vbn vcc vdd vss cml2cmos
xc2c7 b7p b7n st7 vbn vcc vdd vss cml2cmos
xc2cck k2dp k2dn clk2g vbn vcc vdd vss cml2cmos
xclkdiv clk2g clk250 clk125 vdd vss cmos_clkdiv
.ends rx_lane

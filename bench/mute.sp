front end under mute with PRBS7 on the line, residual difference at the summer input
vcc vcc 0 {vcc}

* tail bias as the bias block delivers it
ibn vcc vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
ibnh vcc vbnh 100u
xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u

* bench transmitter: PRBS7 (127 bits, all-ones seed) from 0.3 ns, 800 mVppd into 100 ohm
vtxp tx_emfp vct pwl(
+ 0 0 2.925e-10 0 3.075e-10 -0.4 6.675e-10 -0.4
+ 6.825e-10 0.4 7.3e-10 0.4 7.45e-10 -0.4 1.0425e-09 -0.4
+ 1.0575e-09 0.4 1.1675e-09 0.4 1.1825e-09 -0.4 1.4175e-09 -0.4
+ 1.4325e-09 0.4 1.48e-09 0.4 1.495e-09 -0.4 1.5425e-09 -0.4
+ 1.5575e-09 0.4 1.605e-09 0.4 1.62e-09 -0.4 1.7925e-09 -0.4
+ 1.8075e-09 0.4 2.0425e-09 0.4 2.0575e-09 -0.4 2.1675e-09 -0.4
+ 2.1825e-09 0.4 2.23e-09 0.4 2.245e-09 -0.4 2.4175e-09 -0.4
+ 2.4325e-09 0.4 2.48e-09 0.4 2.495e-09 -0.4 2.5425e-09 -0.4
+ 2.5575e-09 0.4 2.6675e-09 0.4 2.6825e-09 -0.4 2.7925e-09 -0.4
+ 2.8075e-09 0.4 2.98e-09 0.4 2.995e-09 -0.4 3.0425e-09 -0.4
+ 3.0575e-09 0.4 3.105e-09 0.4 3.12e-09 -0.4 3.1675e-09 -0.4
+ 3.1825e-09 0.4 3.23e-09 0.4 3.245e-09 -0.4 3.355e-09 -0.4
+ 3.37e-09 0.4 3.6675e-09 0.4 3.6825e-09 -0.4 3.73e-09 -0.4
+ 3.745e-09 0.4 3.7925e-09 0.4 3.8075e-09 -0.4 4.0425e-09 -0.4
+ 4.0575e-09 0.4 4.23e-09 0.4 4.245e-09 -0.4 4.4175e-09 -0.4
+ 4.4325e-09 0.4 4.48e-09 0.4 4.495e-09 -0.4 4.605e-09 -0.4
+ 4.62e-09 0.4 4.6675e-09 0.4 4.6825e-09 -0.4 4.7925e-09 -0.4
+ 4.8075e-09 0.4 4.9175e-09 0.4 4.9325e-09 -0.4 4.98e-09 -0.4
+ 4.995e-09 0.4 5.105e-09 0.4 5.12e-09 -0.4 5.1675e-09 -0.4
+ 5.1825e-09 0.4 5.23e-09 0.4 5.245e-09 -0.4 5.2925e-09 -0.4
+ 5.3075e-09 0.4 5.4175e-09 0.4 5.4325e-09 -0.4 5.48e-09 -0.4
+ 5.495e-09 0.4 5.73e-09 0.4 5.745e-09 -0.4 5.7925e-09 -0.4
+ 5.8075e-09 0.4 5.9175e-09 0.4 5.9325e-09 -0.4 6.105e-09 -0.4
+ 6.12e-09 0.4 6.23e-09 0.4 6.245e-09 -0.4 6.2925e-09 -0.4
+ 6.3075e-09 0.4 6.355e-09 0.4 6.37e-09 -0.4 6.48e-09 -0.4
+ 6.495e-09 0.4 6.5425e-09 0.4 6.5575e-09 -0.4 6.605e-09 -0.4
+ 6.62e-09 0.4 6.7925e-09 0.4 6.8075e-09 -0.4 6.855e-09 -0.4
+ 6.87e-09 0.4 7.0425e-09 0.4 7.0575e-09 -0.4 7.1675e-09 -0.4
+ 7.1825e-09 0.4 7.2925e-09 0.4 7.3075e-09 -0.4 7.4175e-09 -0.4
+ 7.4325e-09 0.4 7.48e-09 0.4 7.495e-09 -0.4 7.5425e-09 -0.4
+ 7.5575e-09 0.4 7.605e-09 0.4 7.62e-09 -0.4 7.6675e-09 -0.4
+ 7.6825e-09 0.4 7.73e-09 0.4 7.745e-09 -0.4 7.7925e-09 -0.4
+ 7.8075e-09 0.4 )
vtxn tx_emfn vct pwl(
+ 0 0 2.925e-10 0 3.075e-10 0.4 6.675e-10 0.4
+ 6.825e-10 -0.4 7.3e-10 -0.4 7.45e-10 0.4 1.0425e-09 0.4
+ 1.0575e-09 -0.4 1.1675e-09 -0.4 1.1825e-09 0.4 1.4175e-09 0.4
+ 1.4325e-09 -0.4 1.48e-09 -0.4 1.495e-09 0.4 1.5425e-09 0.4
+ 1.5575e-09 -0.4 1.605e-09 -0.4 1.62e-09 0.4 1.7925e-09 0.4
+ 1.8075e-09 -0.4 2.0425e-09 -0.4 2.0575e-09 0.4 2.1675e-09 0.4
+ 2.1825e-09 -0.4 2.23e-09 -0.4 2.245e-09 0.4 2.4175e-09 0.4
+ 2.4325e-09 -0.4 2.48e-09 -0.4 2.495e-09 0.4 2.5425e-09 0.4
+ 2.5575e-09 -0.4 2.6675e-09 -0.4 2.6825e-09 0.4 2.7925e-09 0.4
+ 2.8075e-09 -0.4 2.98e-09 -0.4 2.995e-09 0.4 3.0425e-09 0.4
+ 3.0575e-09 -0.4 3.105e-09 -0.4 3.12e-09 0.4 3.1675e-09 0.4
+ 3.1825e-09 -0.4 3.23e-09 -0.4 3.245e-09 0.4 3.355e-09 0.4
+ 3.37e-09 -0.4 3.6675e-09 -0.4 3.6825e-09 0.4 3.73e-09 0.4
+ 3.745e-09 -0.4 3.7925e-09 -0.4 3.8075e-09 0.4 4.0425e-09 0.4
+ 4.0575e-09 -0.4 4.23e-09 -0.4 4.245e-09 0.4 4.4175e-09 0.4
+ 4.4325e-09 -0.4 4.48e-09 -0.4 4.495e-09 0.4 4.605e-09 0.4
+ 4.62e-09 -0.4 4.6675e-09 -0.4 4.6825e-09 0.4 4.7925e-09 0.4
+ 4.8075e-09 -0.4 4.9175e-09 -0.4 4.9325e-09 0.4 4.98e-09 0.4
+ 4.995e-09 -0.4 5.105e-09 -0.4 5.12e-09 0.4 5.1675e-09 0.4
+ 5.1825e-09 -0.4 5.23e-09 -0.4 5.245e-09 0.4 5.2925e-09 0.4
+ 5.3075e-09 -0.4 5.4175e-09 -0.4 5.4325e-09 0.4 5.48e-09 0.4
+ 5.495e-09 -0.4 5.73e-09 -0.4 5.745e-09 0.4 5.7925e-09 0.4
+ 5.8075e-09 -0.4 5.9175e-09 -0.4 5.9325e-09 0.4 6.105e-09 0.4
+ 6.12e-09 -0.4 6.23e-09 -0.4 6.245e-09 0.4 6.2925e-09 0.4
+ 6.3075e-09 -0.4 6.355e-09 -0.4 6.37e-09 0.4 6.48e-09 0.4
+ 6.495e-09 -0.4 6.5425e-09 -0.4 6.5575e-09 0.4 6.605e-09 0.4
+ 6.62e-09 -0.4 6.7925e-09 -0.4 6.8075e-09 0.4 6.855e-09 0.4
+ 6.87e-09 -0.4 7.0425e-09 -0.4 7.0575e-09 0.4 7.1675e-09 0.4
+ 7.1825e-09 -0.4 7.2925e-09 -0.4 7.3075e-09 0.4 7.4175e-09 0.4
+ 7.4325e-09 -0.4 7.48e-09 -0.4 7.495e-09 0.4 7.5425e-09 0.4
+ 7.5575e-09 -0.4 7.605e-09 -0.4 7.62e-09 0.4 7.6675e-09 0.4
+ 7.6825e-09 -0.4 7.73e-09 -0.4 7.745e-09 0.4 7.7925e-09 0.4
+ 7.8075e-09 -0.4 )
rtxp tx_emfp txp 50
rtxn tx_emfn txn 50
ctxp txp 0 2e-13
ctxn txn 0 2e-13

* channel shortened to 0.5 ns of line, which changes only the latency
xchannel txp txn inp inn 0 channel delay=0.5n
xin inp inn vct vcc 0 rx_input

* codes 2 and 3 at the level-shifter swing, more boost than the budget's tt pair 2, 0
vs10 s10 0 0
vs11 s11 0 {vcc}
vs12 s12 0 0
vs20 s20 0 {vcc}
vs21 s21 0 {vcc}
vs22 s22 0 0

* mute asserted at the level-shifter swing
vmute mute 0 {vcc}
x1 inp inn c1p c1n s10 s11 s12 vbn vbnh mute vcc 0 ctle1
x2 c1p c1n c2p c2n s20 s21 s22 vbn vbnh mute vcc 0 ctle2

* both summers as CTLE2's load, with the summer's own mute switch held off
vmuteh mute_h 0 0
vckp ck0p 0 {vcc-0.9}
vckn ck0n 0 {vcc-1.2}
vl2_0p l2_0p 0 {vcc}
vl2_0n l2_0n 0 {vcc-0.3}
vl2_1p l2_1p 0 {vcc}
vl2_1n l2_1n 0 {vcc-0.3}
vl3_0p l3_0p 0 {vcc}
vl3_0n l3_0n 0 {vcc-0.3}
vl3_1p l3_1p 0 {vcc}
vl3_1n l3_1n 0 {vcc-0.3}
it1_0p t1_0p 0 0.5u
it1_0n t1_0n 0 0.5u
it1_1p t1_1p 0 0.5u
it1_1n t1_1n 0 0.5u
it2_0p t2_0p 0 0.5u
it2_0n t2_0n 0 0.5u
it2_1p t2_1p 0 0.5u
it2_1n t2_1n 0 0.5u
it3_0p t3_0p 0 0.5u
it3_0n t3_0n 0 0.5u
it3_1p t3_1p 0 0.5u
it3_1n t3_1n 0 0.5u
itr0p tr0p 0 0.5u
itr0n tr0n 0 0.5u
itr1p tr1p 0 0.5u
itr1n tr1n 0 0.5u
xdfe c2p c2n mute_h ck0p ck0n s0p s0n s1p s1n d0p d0n d1p d1n
+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core

.save v(c2p) v(c2n) v(inp) v(inn) v(vct) v(vcc)

.control
* PRBS7 from 0.3 ns; the first bit reaches the front end 0.5 ns later
tran 1p 9.7375n

* A point that fell back on the transient operating point misreads the channel's T lines
* and leaves the centre tap near zero, so it must not pass as a result.
let tap_error = abs(v(vct)[0] - v(vcc)[0]*6/7)
if tap_error > 30m
  echo "Error: centre tap $&tap_error V away from 6/7 vcc, no valid operating point"
end

let summer = v(c2p)-v(c2n)
let deviation = abs(summer - summer[0])
let pads = abs(v(inp)-v(inn))
meas tran residual max deviation from=0.8n to=9.7375n
meas tran swing max pads from=0.8n to=9.7375n
if swing < 1m
  echo "Error: no data reached the pads"
end

* the idle point is the transient's first sample
let mute_residual_mv = 1000*residual
let pad_swing_mv = 1000*swing
let summer_cm_mute_v = (v(c2p)[0]+v(c2n)[0])/2
echo "mute_residual_mv = $&mute_residual_mv"
echo "pad_swing_mv = $&pad_swing_mv"
echo "summer_cm_mute_v = $&summer_cm_mute_v"
.endc
.end

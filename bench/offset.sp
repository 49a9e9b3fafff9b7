slicer offset bench: trim searches under mute, then trip points in mission mode
* Written by bench/offset_deck.py; edit that and run it again.

* supplies from zero
vvcc vcc 0 pwl(0 0 2e-08 {vcc})
vvdd vdd 0 pwl(0 0 2e-08 {vdd})
iiref vcc iref pwl(0 0 2e-08 0.0001)

* bench transmitter, DC-coupled at the centre tap
vemf emf_s 0 dc 0
remf emf_s emf 5000
cemf emf 0 2e-14
etxp txp vct emf 0 0.5
etxn txn vct emf 0 -0.5
rtxp txp inp 50
rtxn txn inn 50

* bench clock through the I clock buffer
vrun run 0 pulse(-1 1 1.999992e-06 1.5e-11 1.5e-11 1.485000e-09 3e-09)
vfirst first 0 pwl(0 -1 1.999000e-06 -1 2.000000e-06 1)
venable_p enable_p 0 pwl(0 0 2.000750e-06 0 2.000751e-06 1)
venable enable 0 dc 0
vhold hold_s 0 dc 0
rhold hold_s hold 5000
chold hold 0 2e-14
bck0p ck0p_s vcc v = -0.3 + 0.15*((v(enable_p)+v(enable))*v(run) + (1-v(enable_p)-v(enable))*(v(first)+v(hold)))
bck0n ck0n_s vcc v = -0.3 - 0.15*((v(enable_p)+v(enable))*v(run) + (1-v(enable_p)-v(enable))*(v(first)+v(hold)))
rck0p ck0p_s ck0p 50
rck0n ck0n_s ck0n 50
xck ck0p ck0n k0p k0n vbn vcc 0 clk_buffer

* mute while the source is at zero; follows vdd up
vmute mute_s 0 dc 0
bmute mute_r 0 v = v(vdd)*(1+v(mute_s))
rmute mute_r mute 10000
cmute mute 0 2e-14
xlsm mute mute_h mute_hb vdd vcc 0 lvl_shift

* front end; CTLE codes at zero, since the banks are capacitive and move no DC level
xin inp inn vct vcc 0 rx_input
xctle1 inp inn c1p c1n 0 0 0 vbn vbnh 0 vcc 0 ctle1
xctle2 c1p c1n c2p c2n 0 0 0 vbn vbnh 0 vcc 0 ctle2

* DFE core and error latch; tap and threshold DACs left out (code zero), retimer inputs at a one
xdfe c2p c2n mute_h k0p k0n s0p s0n s1p s1n d0p d0n d1p d1n
+ vcc l2n vcc l2n vcc l2n vcc l2n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core
vl2n l2n vcc -0.3
xerr s0p s0n k0n k0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch

* bias and DACs
xbias iref vbn vbnh ir_t1_0 ir_t1_1 ir_t2_0 ir_t2_1 ir_t3_0 ir_t3_1 ir_dlev ir_tr0 ir_tr1 ir_tre vcc vdd 0 bias
xdac_tr0 ta0 ta1 ta2 ta3 ta4 ta5 ta6 tr0p tr0n ir_tr0 vdd vcc 0 idac
xdac_tr1 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tr1p tr1n ir_tr1 vdd vcc 0 idac
xdac_tre te0 te1 te2 te3 te4 te5 te6 trep tren ir_tre vdd vcc 0 idac

* trim bits, set by .control; hold_codes=1 holds the codes given here in place of the
* searches, and both_sides=1 runs the proposed two-sided search
.param hold_codes=0 hold_l1_0=0 hold_l1_1=0 hold_error=0 both_sides=0
.csparam hold_codes={hold_codes}
.csparam both_sides={both_sides}
.csparam hold_l1_0={hold_l1_0}
.csparam hold_l1_1={hold_l1_1}
.csparam hold_error={hold_error}
vta0 ta0_c_s 0 dc 0
rta0 ta0_c_s ta0_c 1000
cta0 ta0_c 0 2e-14
bta0 ta0 0 v = v(vdd)*v(ta0_c)
vta1 ta1_c_s 0 dc 0
rta1 ta1_c_s ta1_c 1000
cta1 ta1_c 0 2e-14
bta1 ta1 0 v = v(vdd)*v(ta1_c)
vta2 ta2_c_s 0 dc 0
rta2 ta2_c_s ta2_c 1000
cta2 ta2_c 0 2e-14
bta2 ta2 0 v = v(vdd)*v(ta2_c)
vta3 ta3_c_s 0 dc 0
rta3 ta3_c_s ta3_c 1000
cta3 ta3_c 0 2e-14
bta3 ta3 0 v = v(vdd)*v(ta3_c)
vta4 ta4_c_s 0 dc 0
rta4 ta4_c_s ta4_c 1000
cta4 ta4_c 0 2e-14
bta4 ta4 0 v = v(vdd)*v(ta4_c)
vta5 ta5_c_s 0 dc 0
rta5 ta5_c_s ta5_c 1000
cta5 ta5_c 0 2e-14
bta5 ta5 0 v = v(vdd)*v(ta5_c)
vta6 ta6_c_s 0 dc 0
rta6 ta6_c_s ta6_c 1000
cta6 ta6_c 0 2e-14
bta6 ta6 0 v = v(vdd)*v(ta6_c)
vtb0 tb0_c_s 0 dc 0
rtb0 tb0_c_s tb0_c 1000
ctb0 tb0_c 0 2e-14
btb0 tb0 0 v = v(vdd)*v(tb0_c)
vtb1 tb1_c_s 0 dc 0
rtb1 tb1_c_s tb1_c 1000
ctb1 tb1_c 0 2e-14
btb1 tb1 0 v = v(vdd)*v(tb1_c)
vtb2 tb2_c_s 0 dc 0
rtb2 tb2_c_s tb2_c 1000
ctb2 tb2_c 0 2e-14
btb2 tb2 0 v = v(vdd)*v(tb2_c)
vtb3 tb3_c_s 0 dc 0
rtb3 tb3_c_s tb3_c 1000
ctb3 tb3_c 0 2e-14
btb3 tb3 0 v = v(vdd)*v(tb3_c)
vtb4 tb4_c_s 0 dc 0
rtb4 tb4_c_s tb4_c 1000
ctb4 tb4_c 0 2e-14
btb4 tb4 0 v = v(vdd)*v(tb4_c)
vtb5 tb5_c_s 0 dc 0
rtb5 tb5_c_s tb5_c 1000
ctb5 tb5_c 0 2e-14
btb5 tb5 0 v = v(vdd)*v(tb5_c)
vtb6 tb6_c_s 0 dc 0
rtb6 tb6_c_s tb6_c 1000
ctb6 tb6_c 0 2e-14
btb6 tb6 0 v = v(vdd)*v(tb6_c)
vte0 te0_c_s 0 dc 0
rte0 te0_c_s te0_c 1000
cte0 te0_c 0 2e-14
bte0 te0 0 v = v(vdd)*v(te0_c)
vte1 te1_c_s 0 dc 0
rte1 te1_c_s te1_c 1000
cte1 te1_c 0 2e-14
bte1 te1 0 v = v(vdd)*v(te1_c)
vte2 te2_c_s 0 dc 0
rte2 te2_c_s te2_c 1000
cte2 te2_c 0 2e-14
bte2 te2 0 v = v(vdd)*v(te2_c)
vte3 te3_c_s 0 dc 0
rte3 te3_c_s te3_c 1000
cte3 te3_c 0 2e-14
bte3 te3 0 v = v(vdd)*v(te3_c)
vte4 te4_c_s 0 dc 0
rte4 te4_c_s te4_c 1000
cte4 te4_c 0 2e-14
bte4 te4 0 v = v(vdd)*v(te4_c)
vte5 te5_c_s 0 dc 0
rte5 te5_c_s te5_c 1000
cte5 te5_c 0 2e-14
bte5 te5 0 v = v(vdd)*v(te5_c)
vte6 te6_c_s 0 dc 0
rte6 te6_c_s te6_c 1000
cte6 te6_c 0 2e-14
bte6 te6 0 v = v(vdd)*v(te6_c)

* breakpoints ahead of the first clock edges
vpace pace 0 pwl(0.000000e+00 0 1.899000e-06 0 1.949000e-06 0 1.974000e-06 0 1.986500e-06 0 1.992750e-06 0 1.995875e-06 0 1.997437e-06 0 1.998219e-06 0 1.998609e-06 0 1.998805e-06 0 1.998902e-06 0 1.998951e-06 0 1.999000e-06 0 1.999250e-06 0 1.999500e-06 0 1.999750e-06 0 2.000000e-06 0 2.000250e-06 0 2.000500e-06 0 2.000750e-06 0 2.001000e-06 0 2.001250e-06 0 2.001500e-06 0 2.001750e-06 0 2.002000e-06 0 2.002250e-06 0 2.002500e-06 0 2.002750e-06 0 2.003000e-06 0 2.003250e-06 0 2.003500e-06 0 2.003750e-06 0 2.004000e-06 0 2.004250e-06 0 2.004500e-06 0 2.004750e-06 0 2.005000e-06 0 2.005250e-06 0 2.005500e-06 0 2.005750e-06 0 2.006000e-06 0 2.006250e-06 0 2.006500e-06 0 2.006750e-06 0 2.007000e-06 0 2.007250e-06 0 2.007500e-06 0 2.007750e-06 0 2.008000e-06 0 2.008250e-06 0 2.008500e-06 0 2.008750e-06 0 2.009000e-06 0 2.009250e-06 0 2.009500e-06 0 2.009750e-06 0)
rpace pace 0 1k

* gear and reltol 1e-4: with either alone, Newton failed at the first clock edges of
* a mismatch sample with a NaN in the bias block
.option method=gear reltol=1e-4

.control
set filetype=binary
save v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(c2p) v(c2n)
* the stop time is only a bound; the run ends after the last window level
let stop_bound = 3.652240e-06
let save_from = 1.980000e-06
let period = 4
let start_e = 1000
let code_a = 0
let prev_a = 0
let first_a = 1
let done_a = 0
let fail_a = 0
let turned_a = 0
let turn_a = 0
let code_b = 0
let prev_b = 0
let first_b = 1
let done_b = 0
let fail_b = 0
let turned_b = 0
let turn_b = 0
let code_e = 0
let prev_e = 0
let first_e = 1
let done_e = 0
let fail_e = 0
let turned_e = 0
let turn_e = 0
if both_sides eq 1
  echo offset_both_sides
end
if hold_codes eq 1
  let code_a = hold_l1_0
  let done_a = 1
  let magnitude = abs(code_a)
  let bit = floor(magnitude/1) - 2*floor(magnitude/2)
  alter vta0 dc = $&bit
  let bit = floor(magnitude/2) - 2*floor(magnitude/4)
  alter vta1 dc = $&bit
  let bit = floor(magnitude/4) - 2*floor(magnitude/8)
  alter vta2 dc = $&bit
  let bit = floor(magnitude/8) - 2*floor(magnitude/16)
  alter vta3 dc = $&bit
  let bit = floor(magnitude/16) - 2*floor(magnitude/32)
  alter vta4 dc = $&bit
  let bit = floor(magnitude/32) - 2*floor(magnitude/64)
  alter vta5 dc = $&bit
  let bit = code_a lt 0
  alter vta6 dc = $&bit
  echo offset_final l1_0 $&code_a 0
  let code_b = hold_l1_1
  let done_b = 1
  let magnitude = abs(code_b)
  let bit = floor(magnitude/1) - 2*floor(magnitude/2)
  alter vtb0 dc = $&bit
  let bit = floor(magnitude/2) - 2*floor(magnitude/4)
  alter vtb1 dc = $&bit
  let bit = floor(magnitude/4) - 2*floor(magnitude/8)
  alter vtb2 dc = $&bit
  let bit = floor(magnitude/8) - 2*floor(magnitude/16)
  alter vtb3 dc = $&bit
  let bit = floor(magnitude/16) - 2*floor(magnitude/32)
  alter vtb4 dc = $&bit
  let bit = floor(magnitude/32) - 2*floor(magnitude/64)
  alter vtb5 dc = $&bit
  let bit = code_b lt 0
  alter vtb6 dc = $&bit
  echo offset_final l1_1 $&code_b 0
  let code_e = hold_error
  let done_e = 1
  let magnitude = abs(code_e)
  let bit = floor(magnitude/1) - 2*floor(magnitude/2)
  alter vte0 dc = $&bit
  let bit = floor(magnitude/2) - 2*floor(magnitude/4)
  alter vte1 dc = $&bit
  let bit = floor(magnitude/4) - 2*floor(magnitude/8)
  alter vte2 dc = $&bit
  let bit = floor(magnitude/8) - 2*floor(magnitude/16)
  alter vte3 dc = $&bit
  let bit = floor(magnitude/16) - 2*floor(magnitude/32)
  alter vte4 dc = $&bit
  let bit = floor(magnitude/32) - 2*floor(magnitude/64)
  alter vte5 dc = $&bit
  let bit = code_e lt 0
  alter vte6 dc = $&bit
  echo offset_final error $&code_e 0
  echo offset_held
end
let when = 2.0134904999999997e-06
stop when time = $&when
tran 1n $&stop_bound $&save_from 10n uic
while ((done_a eq 0) or (done_b eq 0) or (done_e eq 0)) and (period lt 268)
  if (period ge 4) and (done_a eq 0)
    let last = length(time) - 1
    let held = v(d0p)[last] - v(d0n)[last]
    let one = held gt 0
    echo offset_step l1_0 $&period $&code_a $&one
    let changed = (first_a eq 0) and (one ne prev_a)
    if (changed eq 1) and ((both_sides eq 0) or (turned_a eq 1))
      let done_a = 1
      if both_sides eq 1
        let code_a = floor((code_a + turn_a)/2)
        let magnitude = abs(code_a)
        let bit = floor(magnitude/1) - 2*floor(magnitude/2)
        alter vta0 dc = $&bit
        let bit = floor(magnitude/2) - 2*floor(magnitude/4)
        alter vta1 dc = $&bit
        let bit = floor(magnitude/4) - 2*floor(magnitude/8)
        alter vta2 dc = $&bit
        let bit = floor(magnitude/8) - 2*floor(magnitude/16)
        alter vta3 dc = $&bit
        let bit = floor(magnitude/16) - 2*floor(magnitude/32)
        alter vta4 dc = $&bit
        let bit = floor(magnitude/32) - 2*floor(magnitude/64)
        alter vta5 dc = $&bit
        let bit = code_a lt 0
        alter vta6 dc = $&bit
      end
    else
      if changed eq 1
        let turned_a = 1
        let turn_a = code_a
        echo offset_turn l1_0 $&code_a
      end
      if ((one eq 1) and (code_a eq 63)) or ((one eq 0) and (code_a eq -63))
        let done_a = 1
        let fail_a = 1
      else
        let code_a = code_a + 2*one - 1
        let magnitude = abs(code_a)
        let bit = floor(magnitude/1) - 2*floor(magnitude/2)
        alter vta0 dc = $&bit
        let bit = floor(magnitude/2) - 2*floor(magnitude/4)
        alter vta1 dc = $&bit
        let bit = floor(magnitude/4) - 2*floor(magnitude/8)
        alter vta2 dc = $&bit
        let bit = floor(magnitude/8) - 2*floor(magnitude/16)
        alter vta3 dc = $&bit
        let bit = floor(magnitude/16) - 2*floor(magnitude/32)
        alter vta4 dc = $&bit
        let bit = floor(magnitude/32) - 2*floor(magnitude/64)
        alter vta5 dc = $&bit
        let bit = code_a lt 0
        alter vta6 dc = $&bit
      end
    end
    let first_a = 0
    let prev_a = one
    if done_a eq 1
      echo offset_final l1_0 $&code_a $&fail_a
    end
    if done_a eq 1
      let start_e = period + 4
    end
  end
  if (period ge start_e) and (done_e eq 0)
    let last = length(time) - 1
    let held = v(ep)[last] - v(en)[last]
    let one = held gt 0
    echo offset_step error $&period $&code_e $&one
    let changed = (first_e eq 0) and (one ne prev_e)
    if (changed eq 1) and ((both_sides eq 0) or (turned_e eq 1))
      let done_e = 1
      if both_sides eq 1
        let code_e = floor((code_e + turn_e)/2)
        let magnitude = abs(code_e)
        let bit = floor(magnitude/1) - 2*floor(magnitude/2)
        alter vte0 dc = $&bit
        let bit = floor(magnitude/2) - 2*floor(magnitude/4)
        alter vte1 dc = $&bit
        let bit = floor(magnitude/4) - 2*floor(magnitude/8)
        alter vte2 dc = $&bit
        let bit = floor(magnitude/8) - 2*floor(magnitude/16)
        alter vte3 dc = $&bit
        let bit = floor(magnitude/16) - 2*floor(magnitude/32)
        alter vte4 dc = $&bit
        let bit = floor(magnitude/32) - 2*floor(magnitude/64)
        alter vte5 dc = $&bit
        let bit = code_e lt 0
        alter vte6 dc = $&bit
      end
    else
      if changed eq 1
        let turned_e = 1
        let turn_e = code_e
        echo offset_turn error $&code_e
      end
      if ((one eq 1) and (code_e eq 63)) or ((one eq 0) and (code_e eq -63))
        let done_e = 1
        let fail_e = 1
      else
        let code_e = code_e + 2*one - 1
        let magnitude = abs(code_e)
        let bit = floor(magnitude/1) - 2*floor(magnitude/2)
        alter vte0 dc = $&bit
        let bit = floor(magnitude/2) - 2*floor(magnitude/4)
        alter vte1 dc = $&bit
        let bit = floor(magnitude/4) - 2*floor(magnitude/8)
        alter vte2 dc = $&bit
        let bit = floor(magnitude/8) - 2*floor(magnitude/16)
        alter vte3 dc = $&bit
        let bit = floor(magnitude/16) - 2*floor(magnitude/32)
        alter vte4 dc = $&bit
        let bit = floor(magnitude/32) - 2*floor(magnitude/64)
        alter vte5 dc = $&bit
        let bit = code_e lt 0
        alter vte6 dc = $&bit
      end
    end
    let first_e = 0
    let prev_e = one
    if done_e eq 1
      echo offset_final error $&code_e $&fail_e
    end
  end
  let when = when + 1.5e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  if (period ge 4) and (done_b eq 0)
    let last = length(time) - 1
    let held = v(d1p)[last] - v(d1n)[last]
    let one = held gt 0
    echo offset_step l1_1 $&period $&code_b $&one
    let changed = (first_b eq 0) and (one ne prev_b)
    if (changed eq 1) and ((both_sides eq 0) or (turned_b eq 1))
      let done_b = 1
      if both_sides eq 1
        let code_b = floor((code_b + turn_b)/2)
        let magnitude = abs(code_b)
        let bit = floor(magnitude/1) - 2*floor(magnitude/2)
        alter vtb0 dc = $&bit
        let bit = floor(magnitude/2) - 2*floor(magnitude/4)
        alter vtb1 dc = $&bit
        let bit = floor(magnitude/4) - 2*floor(magnitude/8)
        alter vtb2 dc = $&bit
        let bit = floor(magnitude/8) - 2*floor(magnitude/16)
        alter vtb3 dc = $&bit
        let bit = floor(magnitude/16) - 2*floor(magnitude/32)
        alter vtb4 dc = $&bit
        let bit = floor(magnitude/32) - 2*floor(magnitude/64)
        alter vtb5 dc = $&bit
        let bit = code_b lt 0
        alter vtb6 dc = $&bit
      end
    else
      if changed eq 1
        let turned_b = 1
        let turn_b = code_b
        echo offset_turn l1_1 $&code_b
      end
      if ((one eq 1) and (code_b eq 63)) or ((one eq 0) and (code_b eq -63))
        let done_b = 1
        let fail_b = 1
      else
        let code_b = code_b + 2*one - 1
        let magnitude = abs(code_b)
        let bit = floor(magnitude/1) - 2*floor(magnitude/2)
        alter vtb0 dc = $&bit
        let bit = floor(magnitude/2) - 2*floor(magnitude/4)
        alter vtb1 dc = $&bit
        let bit = floor(magnitude/4) - 2*floor(magnitude/8)
        alter vtb2 dc = $&bit
        let bit = floor(magnitude/8) - 2*floor(magnitude/16)
        alter vtb3 dc = $&bit
        let bit = floor(magnitude/16) - 2*floor(magnitude/32)
        alter vtb4 dc = $&bit
        let bit = floor(magnitude/32) - 2*floor(magnitude/64)
        alter vtb5 dc = $&bit
        let bit = code_b lt 0
        alter vtb6 dc = $&bit
      end
    end
    let first_b = 0
    let prev_b = one
    if done_b eq 1
      echo offset_final l1_1 $&code_b $&fail_b
    end
  end
  let period = period + 1
  let when = when + 1.5e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
end
echo offset_search_end $&period
alter venable dc = -1
alter vmute dc = -1
let window_start = when + 6.75e-09
echo offset_windows $&period
let slot = 0
let code_w = code_b
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vtb0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vtb1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vtb2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vtb3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vtb4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vtb5 dc = $&bit
let bit = code_w lt 0
alter vtb6 dc = $&bit
let emf = 0.0
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(d1p)[last] - v(d1n)[last]
  echo offset_level l1_1 final $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.00555)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.9068627450980392
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let code_w = 63
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vtb0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vtb1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vtb2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vtb3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vtb4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vtb5 dc = $&bit
let bit = code_w lt 0
alter vtb6 dc = $&bit
let emf = 0.2448
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(d1p)[last] - v(d1n)[last]
  echo offset_level l1_1 up $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.00555)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.9068627450980392
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let code_w = -63
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vtb0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vtb1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vtb2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vtb3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vtb4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vtb5 dc = $&bit
let bit = code_w lt 0
alter vtb6 dc = $&bit
let emf = -0.2448
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(d1p)[last] - v(d1n)[last]
  echo offset_level l1_1 down $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.00555)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.9068627450980392
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let magnitude = abs(code_b)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vtb0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vtb1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vtb2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vtb3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vtb4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vtb5 dc = $&bit
let bit = code_b lt 0
alter vtb6 dc = $&bit
alter vhold dc = -2
let code_w = code_a
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vta0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vta1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vta2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vta3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vta4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vta5 dc = $&bit
let bit = code_w lt 0
alter vta6 dc = $&bit
let emf = 0.0
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(d0p)[last] - v(d0n)[last]
  echo offset_level l1_0 final $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.0057)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.9313725490196078
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let code_w = 63
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vta0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vta1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vta2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vta3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vta4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vta5 dc = $&bit
let bit = code_w lt 0
alter vta6 dc = $&bit
let emf = 0.2448
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(d0p)[last] - v(d0n)[last]
  echo offset_level l1_0 up $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.0057)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.9313725490196078
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let code_w = -63
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vta0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vta1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vta2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vta3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vta4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vta5 dc = $&bit
let bit = code_w lt 0
alter vta6 dc = $&bit
let emf = -0.2448
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(d0p)[last] - v(d0n)[last]
  echo offset_level l1_0 down $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.0057)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.9313725490196078
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let magnitude = abs(code_a)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vta0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vta1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vta2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vta3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vta4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vta5 dc = $&bit
let bit = code_a lt 0
alter vta6 dc = $&bit
let code_w = code_e
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vte0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vte1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vte2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vte3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vte4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vte5 dc = $&bit
let bit = code_w lt 0
alter vte6 dc = $&bit
let emf = 0.0
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(ep)[last] - v(en)[last]
  echo offset_level error final $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.0022500000000000003)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.3676470588235294
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let code_w = 63
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vte0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vte1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vte2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vte3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vte4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vte5 dc = $&bit
let bit = code_w lt 0
alter vte6 dc = $&bit
let emf = 0.2448
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(ep)[last] - v(en)[last]
  echo offset_level error up $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.0022500000000000003)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.3676470588235294
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let code_w = -63
let magnitude = abs(code_w)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vte0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vte1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vte2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vte3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vte4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vte5 dc = $&bit
let bit = code_w lt 0
alter vte6 dc = $&bit
let emf = -0.2448
let slot = slot + 5
let have_low = 0
let have_high = 0
let levels = 0
let going = 1
let moved = 0
while going eq 1
  alter vemf dc = $&emf
  let when = 2.95e-09 + window_start + slot*3e-09
  stop when time = $&when
  resume
  if abs(time[length(time) - 1] - when) gt 1e-12
    echo offset_stopped_early
    quit 1
  end
  let last = length(time) - 1
  let out = v(ep)[last] - v(en)[last]
  echo offset_level error down $&slot $&emf
  let slot = slot + 1
  let levels = levels + 1
  if out lt 0
    if (moved eq -1) and (have_high eq 1)
      let out_high = out_high/2
    end
    let have_low = 1
    let emf_low = emf
    let out_low = out
    let moved = -1
  else
    if (moved eq 1) and (have_low eq 1)
      let out_low = out_low/2
    end
    let have_high = 1
    let emf_high = emf
    let out_high = out
    let moved = 1
  end
  if ((have_low eq 1) and (have_high eq 1) and (abs(out) lt 0.0022500000000000003)) or (levels ge 7)
    let going = 0
  else
    if (have_low eq 1) and (have_high eq 1)
      let emf = emf_low - out_low*(emf_high - emf_low)/(out_high - out_low)
    else
      let move = -1.5*out/0.3676470588235294
      if abs(move) lt 0.00408
        let move = 0.00408*(1 - 2*(out gt 0))
      end
      if move gt 0.1224
        let move = 0.1224
      end
      if move lt -0.1224
        let move = -0.1224
      end
      let emf = emf + move
      if abs(move) gt 0.01632
        let slot = slot + 2
      end
    end
  end
end
let magnitude = abs(code_e)
let bit = floor(magnitude/1) - 2*floor(magnitude/2)
alter vte0 dc = $&bit
let bit = floor(magnitude/2) - 2*floor(magnitude/4)
alter vte1 dc = $&bit
let bit = floor(magnitude/4) - 2*floor(magnitude/8)
alter vte2 dc = $&bit
let bit = floor(magnitude/8) - 2*floor(magnitude/16)
alter vte3 dc = $&bit
let bit = floor(magnitude/16) - 2*floor(magnitude/32)
alter vte4 dc = $&bit
let bit = floor(magnitude/32) - 2*floor(magnitude/64)
alter vte5 dc = $&bit
let bit = code_e lt 0
alter vte6 dc = $&bit
echo offset_levels $&slot
write offset.raw v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(c2p) v(c2n)
rusage time
.endc
.end

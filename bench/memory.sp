slicer thermal memory: trips at the summer input after runs of equal decisions at 16 Gb/s

.param start=40e-9
.param delay=15e-12
.csparam start={start}
.csparam delay={delay}
.csparam side={side}
.csparam long={long}
.csparam spacing={spacing}
.csparam part={part}

* supplies from zero
vvcc vcc 0 pwl(0 0 20n {vcc})
vvdd vdd 0 pwl(0 0 20n {vdd})

* tail bias as the bias block delivers it, with its capacitors
ibn vcc vbn pwl(0 0 20n 100u)
xmbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
xcbn vbn 0 cap_cmim w=50u l=50u
ibnh vcc vbnh pwl(0 0 20n 100u)
xmbnh vbnh vbnh 0 0 sg13_hv_nmos w=8u l=1u
xcbnh vbnh 0 cap_cmim w=50u l=50u

* Bench start-up: each bias node is pulled to its settled voltage (bias_n and bias_nh from
* bench/memory_bias.sp) between 20 and 35 ns, after the supplies are up, by at most 0.5 mA
* either way. 100 uA alone charges the mirrors' 10 pF of gates in about 100 ns, so the
* first decks took their calibration with the clock and the latches at a third of their
* swing. Pulling the nodes up during the supply ramp stopped the fast deck at 20.4 ns.
bstartn vcc vbn i = 0.5e-3*max(-1, min(1, ({bias_n} - v(vbn))/0.02))*max(0, min(1, min((time - 20e-9)/1e-9, (35e-9 - time)/1e-9)))
bstartnh vcc vbnh i = 0.5e-3*max(-1, min(1, ({bias_nh} - v(vbnh))/0.02))*max(0, min(1, min((time - 20e-9)/1e-9, (35e-9 - time)/1e-9)))

* DAC references as the bias block delivers them; the trims' are PTAT, 32 uA at 25 C
iir_t1_0 vcc ir_t1_0 pwl(0 0 20n 64u)
iir_t1_1 vcc ir_t1_1 pwl(0 0 20n 64u)
iir_t2_0 vcc ir_t2_0 pwl(0 0 20n 32u)
iir_t2_1 vcc ir_t2_1 pwl(0 0 20n 32u)
iir_t3_0 vcc ir_t3_0 pwl(0 0 20n 20u)
iir_t3_1 vcc ir_t3_1 pwl(0 0 20n 20u)
iir_dlev vcc ir_dlev pwl(0 0 20n 64u)
bir_tr0 vcc ir_tr0 i = 32e-6*(temper + 273.15)/298.15*min(time/20e-9, 1)
bir_tr1 vcc ir_tr1 i = 32e-6*(temper + 273.15)/298.15*min(time/20e-9, 1)
bir_tre vcc ir_tre i = 32e-6*(temper + 273.15)/298.15*min(time/20e-9, 1)

* I clock: 8 GHz through 50 ohm a side into the clock buffer, running from the start
* with the supplies, because every deck that started it after the power-up stopped with
* a NaN in the first latch that it clocked
bck0p ck0p_s vcc v = -0.3 + 0.15*min(time/20e-9, 1)*sin(2*pi*8e9*time)
bck0n ck0n_s vcc v = -0.3 - 0.15*min(time/20e-9, 1)*sin(2*pi*8e9*time)
rck0p ck0p_s ck0p 50
rck0n ck0n_s ck0n 50
xck0 ck0p ck0n k0p k0n vbn vcc 0 clk_buffer

* summer input: 50 ohm a side, common mode as CTLE2 gives it
* With gate at 1 every slicer decides alternately (ones in odd periods); with gate at 0
* the input follows level. Both come through 10 ps RCs, so every edge is real.
vdataon dataon_s 0 pwl(0 0 {start - 1e-9} 0 {start} 1)
rdataon dataon_s dataon 1k
cdataon dataon 0 0.1p
vgate gate_s 0 dc 1
rgate gate_s gate 1k
cgate gate 0 10f
vlevel level_s 0 dc 0
rlevel level_s level 1k
clevel level 0 10f
bdiff diff 0 v = v(dataon)*v(gate)*0.05*tanh(3*sin(2*pi*4e9*(time - {start + delay + 31.25e-12})))
+ + (1 - v(gate))*v(level)
binp inp_s vcc v = -0.25 + 0.5*v(diff)
binn inn_s vcc v = -0.25 - 0.5*v(diff)
rinp inp_s inp 50
rinn inn_s inn 50
vmute mute_h 0 0

* DFE core with the retimers and the error path that the lane puts on its nodes
xdfe inp inn mute_h k0p k0n s0p s0n s1p s1n d0p d0n d1p d1n
+ l2_0p l2_0n l2_1p l2_1n l3_0p l3_0n l3_1p l3_1n
+ t1_0p t1_0n t1_1p t1_1n t2_0p t2_0n t2_1p t2_1n t3_0p t3_0n t3_1p t3_1n
+ tr0p tr0n tr1p tr1n vbn vbnh vcc 0 dfe_core
xl2_0 d0p d0n k0p k0n l2_0p l2_0n vbn vcc 0 cml_latch
xl3_0 l2_0p l2_0n k0n k0p l3_0p l3_0n vbn vcc 0 cml_latch
xl2_1 d1p d1n k0n k0p l2_1p l2_1n vbn vcc 0 cml_latch
xl3_1 l2_1p l2_1n k0p k0n l3_1p l3_1n vbn vcc 0 cml_latch
xerr s0p s0n k0n k0p ep en thp thn trep tren vbn vbnh vcc 0 err_latch

* The subsampler is left out: with it the tt and fast decks stopped with a NaN in its
* converter follower, clocked at 2 GHz or not. Its first latch's track bases stand in as
* an estimate, one stripe at 0.4 mA, about 10 fF a side.
xcsubp ep 0 cparasitic c=10f
xcsubn en 0 cparasitic c=10f

* every DAC at code zero
xdac_t1_0 0 0 0 0 0 0 0 t1_0p t1_0n ir_t1_0 vdd vcc 0 idac
xdac_t1_1 0 0 0 0 0 0 0 t1_1p t1_1n ir_t1_1 vdd vcc 0 idac
xdac_t2_0 0 0 0 0 0 0 0 t2_0p t2_0n ir_t2_0 vdd vcc 0 idac
xdac_t2_1 0 0 0 0 0 0 0 t2_1p t2_1n ir_t2_1 vdd vcc 0 idac
xdac_t3_0 0 0 0 0 0 0 0 t3_0p t3_0n ir_t3_0 vdd vcc 0 idac
xdac_t3_1 0 0 0 0 0 0 0 t3_1p t3_1n ir_t3_1 vdd vcc 0 idac
xdac_dlev 0 0 0 0 0 0 0 thp thn ir_dlev vdd vcc 0 idac
xdac_tr0 0 0 0 0 0 0 0 tr0p tr0n ir_tr0 vdd vcc 0 idac
xdac_tr1 0 0 0 0 0 0 0 tr1p tr1n ir_tr1 vdd vcc 0 idac
xdac_tre 0 0 0 0 0 0 0 trep tren ir_tre vdd vcc 0 idac

* gear and reltol 1e-4: with the default reltol the decks stopped with a NaN when the
* clock or the data started
.option method=gear maxord=2 reltol=1e-4

.control
set filetype=binary
save v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(k0p) v(k0n)

* Period k holds L1 1's decision half a period ahead of ts and L1 0's and the error
* latch's at ts = start + delay + k period. Every stop time stays under 1 us on a 1 ps
* grid, because a stop time is passed with six digits.
let period = 125e-12
let lead = 30e-12
let read = 45e-12
let amplitude = 0.05
let calibration = 0.004
let warm = 120
let gap = 6
compose runs values 1 4 16 31
* The widest level reaches 51.2 mV from the trip, because at slow the error latch's trip
* moved more than 25.6 mV from the shared phase-0 probe level after a run of ones.
compose sweep values 0.1e-3 0.2e-3 0.4e-3 0.8e-3 1.6e-3 3.2e-3 6.4e-3 12.8e-3 25.6e-3 51.2e-3
let probes = 6 + 2*length(sweep)
compose recovery values 2 4 6 10 14 22 30 46 62 94 126
echo memory_side $&side
echo memory_part $&part
echo memory_spacing $&spacing
echo memory_timing $&start $&delay $&period

* Each stop is set twice: at its time, which ngspice makes a breakpoint, and just after
* it, because a slow run once stepped over the breakpoint and ran on to the transient's
* end. A stop up to 6 ps late still leaves the level 24 ps to settle before the next
* edge, so it is logged and kept.
let limit_early = -0.5e-12
let limit_late = 6e-12
let worst = 0

* power-up and warm-up under alternating data
let k = warm
let when = start + delay + k*period + lead
let late = when + 1e-12
stop when time = $&when
stop when time > $&late
tran 1n 9.9e-07 $&start 5p uic
delete all
let miss = time[length(time) - 1] - when
if (miss lt limit_early) or (miss gt limit_late)
  echo memory_stopped_early $&when
  quit 1
end

* Calibration: each slicer's trip after alternating data found by halving, then levels
* around it whose regeneration times map a read to a level.
let center_a = 0
let center_b = 0
let center_e = 0
let target = 0
while target lt 3
  let phase = target eq 1
  let low = -0.032
  let high = 0.032
  let step = 0
  while step lt probes
    if step lt 6
      let x = (low + high)/2
    else
      let index = floor((step - 6)/2)
      let side_now = 2*((step - 6) - 2*index) - 1
      let x = (low + high)/2 + side_now*sweep[index]
    end
    let p = k + gap
    let odd = (p - 1) - 2*floor((p - 1)/2)
    if odd eq 0
      let p = p + 1
    end
    let when = start + delay + (p - 1)*period - phase*62e-12 + lead
    let late = when + 1e-12
    stop when time = $&when
    stop when time > $&late
    resume
    delete all
    let miss = time[length(time) - 1] - when
    if (miss lt limit_early) or (miss gt limit_late)
      echo memory_stopped_early $&when
      quit 1
    end
    if miss gt worst
      let worst = miss
    end
    alter vlevel dc = $&x
    alter vgate dc = 0
    let when = start + delay + p*period - phase*62e-12 + read
    let late = when + 1e-12
    stop when time = $&when
    stop when time > $&late
    resume
    delete all
    let miss = time[length(time) - 1] - when
    if (miss lt limit_early) or (miss gt limit_late)
      echo memory_stopped_early $&when
      quit 1
    end
    if miss gt worst
      let worst = miss
    end
    alter vgate dc = 1
    let last = length(time) - 1
    if target eq 0
      let one = v(d0p)[last] gt v(d0n)[last]
    end
    if target eq 1
      let one = v(d1p)[last] gt v(d1n)[last]
    end
    if target eq 2
      let one = v(ep)[last] gt v(en)[last]
    end
    echo memory_probe $&target cal 0 1 $&p $&x
    if step lt 6
      if one eq 1
        let high = x
      else
        let low = x
      end
    end
    let k = p
    let step = step + 1
  end
  if target eq 0
    let center_a = (low + high)/2
  end
  if target eq 1
    let center_b = (low + high)/2
  end
  if target eq 2
    let center_e = (low + high)/2
  end
  let target = target + 1
end
let center_0 = (center_a + center_e)/2

* Runs of 1, 4, 16 and 31 decisions of this run's side (side 0 takes ones and then zeros),
* each phase probed in its own sequence at its trip after alternating data. The decision
* before a run is the other one. Part 2 leaves the runs out.
let first_sign = side
let last_sign = side
if side eq 0
  let first_sign = 1
  let last_sign = -1
end
let index = 0
if part eq 2
  let index = 4
end
while index lt 4
  let n = runs[index]
  let sign = first_sign
  while sign ge last_sign
    let phase = 0
    while phase le 1
      let p = k + spacing + n + 1
      let before = p - n - 1
      let odd = before - 2*floor(before/2)
      if ((sign gt 0) and (odd eq 1)) or ((sign lt 0) and (odd eq 0))
        let p = p + 1
      end
      let when = start + delay + (p - n - 1)*period - phase*62e-12 + lead
      let late = when + 1e-12
      stop when time = $&when
      stop when time > $&late
      resume
      delete all
      let miss = time[length(time) - 1] - when
      if (miss lt limit_early) or (miss gt limit_late)
        echo memory_stopped_early $&when
        quit 1
      end
      if miss gt worst
        let worst = miss
      end
      let value = sign*amplitude
      alter vlevel dc = $&value
      alter vgate dc = 0
      let when = start + delay + (p - 1)*period - phase*62e-12 + lead
      let late = when + 1e-12
      stop when time = $&when
      stop when time > $&late
      resume
      delete all
      let miss = time[length(time) - 1] - when
      if (miss lt limit_early) or (miss gt limit_late)
        echo memory_stopped_early $&when
        quit 1
      end
      if miss gt worst
        let worst = miss
      end
      if phase eq 0
        let x = center_0
      else
        let x = center_b
      end
      alter vlevel dc = $&x
      let when = start + delay + p*period - phase*62e-12 + read
      let late = when + 1e-12
      stop when time = $&when
      stop when time > $&late
      resume
      delete all
      let miss = time[length(time) - 1] - when
      if (miss lt limit_early) or (miss gt limit_late)
        echo memory_stopped_early $&when
        quit 1
      end
      if miss gt worst
        let worst = miss
      end
      alter vgate dc = 1
      echo memory_probe $&phase run $&n $&sign $&p $&x
      let k = p
      let phase = phase + 1
    end
    let sign = sign - 2
  end
  let index = index + 1
end
write memory.raw v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(k0p) v(k0n)
let p = k

* Long run at the calibration level, each phase probed at its end. The run ends on a
* period of the parity that puts the other decision in the probes' slots, so that the
* recovery's probes follow the run's own decision. Part 1 leaves the long runs and the
* recovery out.
if part ne 1
  let p = k + spacing
  let when = start + delay + p*period + lead
  let late = when + 1e-12
  stop when time = $&when
  stop when time > $&late
  resume
  delete all
  let miss = time[length(time) - 1] - when
  if (miss lt limit_early) or (miss gt limit_late)
    echo memory_stopped_early $&when
    quit 1
  end
  if miss gt worst
    let worst = miss
  end
  alter vgate dc = 0
  let sign = first_sign
  while sign ge last_sign
    let hold = sign*calibration
    alter vlevel dc = $&hold
    let k = p + long
    let odd = (k + 40) - 2*floor((k + 40)/2)
    if ((sign lt 0) and (odd eq 0)) or ((sign gt 0) and (odd eq 1))
      let k = k + 1
    end
    let phase = 1
    while phase ge 0
      let p = k + 40*(1 - phase)
      let when = start + delay + (p - 1)*period - phase*62e-12 + lead
      let late = when + 1e-12
      stop when time = $&when
      stop when time > $&late
      resume
      delete all
      let miss = time[length(time) - 1] - when
      if (miss lt limit_early) or (miss gt limit_late)
        echo memory_stopped_early $&when
        quit 1
      end
      if miss gt worst
        let worst = miss
      end
      if phase eq 0
        let x = center_0
      else
        let x = center_b
      end
      alter vlevel dc = $&x
      let when = start + delay + p*period - phase*62e-12 + read
      let late = when + 1e-12
      stop when time = $&when
      stop when time > $&late
      resume
      delete all
      let miss = time[length(time) - 1] - when
      if (miss lt limit_early) or (miss gt limit_late)
        echo memory_stopped_early $&when
        quit 1
      end
      if miss gt worst
        let worst = miss
      end
      alter vlevel dc = $&hold
      echo memory_probe $&phase long 0 $&sign $&p $&x
      let phase = phase - 1
    end
    let sign = sign - 2
  end
  let sign = last_sign

* recovery under alternating data, the two phases in turn
  alter vgate dc = 1
  let end_run = p
  let index = 0
  while index lt length(recovery)
    let p = end_run + recovery[index]
    let phase = index - 2*floor(index/2)
    let when = start + delay + (p - 1)*period - phase*62e-12 + lead
    let late = when + 1e-12
    stop when time = $&when
    stop when time > $&late
    resume
    delete all
    let miss = time[length(time) - 1] - when
    if (miss lt limit_early) or (miss gt limit_late)
      echo memory_stopped_early $&when
      quit 1
    end
    if miss gt worst
      let worst = miss
    end
    if phase eq 0
      let x = center_0
    else
      let x = center_b
    end
    alter vlevel dc = $&x
    alter vgate dc = 0
    let when = start + delay + p*period - phase*62e-12 + read
    let late = when + 1e-12
    stop when time = $&when
    stop when time > $&late
    resume
    delete all
    let miss = time[length(time) - 1] - when
    if (miss lt limit_early) or (miss gt limit_late)
      echo memory_stopped_early $&when
      quit 1
    end
    if miss gt worst
      let worst = miss
    end
    alter vgate dc = 1
    let delay_now = recovery[index]
    echo memory_probe $&phase recovery $&delay_now $&sign $&p $&x
    let index = index + 1
  end
end
let when = start + delay + (p + 2)*period
let late = when + 1e-12
stop when time = $&when
stop when time > $&late
resume
delete all
echo memory_worst_late $&worst
echo memory_end
write memory.raw v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(k0p) v(k0n)
rusage time
.endc
.end

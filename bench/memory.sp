slicer thermal memory: trip at the summer input after runs of equal decisions at 16 Gb/s
* slicer = 0 probes L1 0, 1 probes L1 1, 2 probes the error latch

.param slicer=0
.param phase={slicer == 1 ? 62.5e-12 : 0}
.param start=200e-9
.param delay=15e-12
.csparam slicer={slicer}
.csparam start={start}
.csparam phase={phase}
.csparam delay={delay}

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

* I clock: 8 GHz through 50 ohm a side into the clock buffer, faded in over about 1 ns
* A sine sets no breakpoints, so every stop of .control lands where it asks.
vckon ckon_s 0 pwl(0 0 {start - 2e-9} 0 {start} 1)
rckon ckon_s ckon 1k
cckon ckon 0 1p
bck0p ck0p_s vcc v = -0.3 + 0.15*v(ckon)*sin(2*pi*8e9*(time - {start}))
bck0n ck0n_s vcc v = -0.3 - 0.15*v(ckon)*sin(2*pi*8e9*(time - {start}))
rck0p ck0p_s ck0p 50
rck0n ck0n_s ck0n 50
xck0 ck0p ck0n k0p k0n vbn vcc 0 clk_buffer

* breakpoints that shorten the power-up's 1 ns steps ahead of the clock
vpace pace 0 pwl(0 0 {start - 66e-9} 0 {start - 34e-9} 0 {start - 18e-9} 0 {start - 10e-9} 0
+ {start - 6e-9} 0 {start - 4e-9} 0 {start - 3e-9} 0 {start - 2.5e-9} 0 {start - 2.25e-9} 0
+ {start - 2e-9} 0 {start - 1.75e-9} 0 {start - 1.5e-9} 0 {start - 1.25e-9} 0 {start - 1e-9} 0
+ {start - 0.75e-9} 0 {start - 0.5e-9} 0 {start - 0.25e-9} 0 {start} 0)
rpace pace 0 1k

* summer input: 50 ohm a side, common mode as CTLE2 gives it
* With gate at 1 the probed slicer decides alternately (ones at odd periods); with gate
* at 0 the input follows level. Both come through 10 ps RCs, so every edge is real.
vgate gate_s 0 dc 1
rgate gate_s gate 1k
cgate gate 0 10f
vlevel level_s 0 dc 0
rlevel level_s level 1k
clevel level 0 10f
bdiff diff 0 v = v(ckon)*v(gate)*0.05*tanh(3*sin(2*pi*4e9*(time - {start + phase + delay + 31.25e-12})))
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

* the subsampler's first latch loads the error latch; its 2 GHz clock is held
vk2p k2p vcc -0.9
vk2n k2n vcc -1.2
vclk250 clk250 0 0
xsub ep en k0p k0n k2p k2n clk250 rx_err vbn vcc vdd 0 err_subsampler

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

.option method=gear maxord=2

.control
set filetype=binary
save v(d0p) v(d0n) v(d1p) v(d1n) v(ep) v(en) v(diff) v(k0p) v(k0n)

* schedule, in clock periods of the probed slicer
let period = 125e-12
let lead = 30e-12
let read = 20e-12
let amplitude = 0.05
let calibration = 0.004
let warm = 200
let spacing = 128
let long = 1600
let again = 64
compose runs values 1 4 16 31
compose delays values 2 4 8 16 32 64 128
* first guess of the read output per volt at the summer input
let gain = 30
let tau = 5e-9

if slicer eq 0
  echo memory_slicer l1_0
end
if slicer eq 1
  echo memory_slicer l1_1
end
if slicer eq 2
  echo memory_slicer error
end
echo memory_spacing $&spacing

* power-up and warm-up under alternating data
let k = warm
let when = start + phase + delay + k*period + lead
let reached = 0
stop when time = $&when
tran 1n 4e-06 $&start 1n uic
let reached = time[length(time) - 1]
if abs(reached - when) gt 1e-12
  echo memory_stopped_early
  quit 1
end

* runs of 1, 4, 16 and 31 decisions, ones then zeros, two probes each
let trip_ones = 0
let trip_zeros = 0
let index = 0
while index lt 4
  let n = runs[index]
  let sign = 1
  while sign ge -1
    if sign gt 0
      let x = trip_ones
    else
      let x = trip_zeros
    end
    let probe = 1
    while probe le 2
      let p = k + spacing + n + 1
      * the decision before the run is the other one; ones fall on odd periods
      let before = p - n - 1
      let odd = before - 2*floor(before/2)
      if ((sign gt 0) and (odd eq 1)) or ((sign lt 0) and (odd eq 0))
        let p = p + 1
      end
      let when = start + phase + delay + (p - n - 1)*period + lead
      let reached = 0
      stop when time = $&when
      resume
      let reached = time[length(time) - 1]
      if abs(reached - when) gt 1e-12
        echo memory_stopped_early
        quit 1
      end
      let value = sign*amplitude
      alter vlevel dc = $&value
      alter vgate dc = 0
      let when = start + phase + delay + (p - 1)*period + lead
      let reached = 0
      stop when time = $&when
      resume
      let reached = time[length(time) - 1]
      if abs(reached - when) gt 1e-12
        echo memory_stopped_early
        quit 1
      end
      alter vlevel dc = $&x
      let when = start + phase + delay + p*period + read
      let reached = 0
      stop when time = $&when
      resume
      let reached = time[length(time) - 1]
      if abs(reached - when) gt 1e-12
        echo memory_stopped_early
        quit 1
      end
      let last = length(time) - 1
      if slicer eq 0
        let out = v(d0p)[last] - v(d0n)[last]
      end
      if slicer eq 1
        let out = v(d1p)[last] - v(d1n)[last]
      end
      if slicer eq 2
        let out = v(ep)[last] - v(en)[last]
      end
      alter vgate dc = 1
      echo memory_probe run $&n $&sign $&probe $&x $&out
      let k = p
      * second probe one Newton step on, at least 0.5 mV and at most 4 mV away
      if probe eq 1
        let x1 = x
        let out1 = out
        let move = -out/gain
        if abs(move) lt 0.5e-3
          let move = 0.5e-3*(1 - 2*(out gt 0))
        end
        if abs(move) gt 4e-3
          let move = 4e-3*(1 - 2*(out gt 0))
        end
        let x = x + move
      else
        let slope = (out - out1)/(x - x1)
        if slope gt 0
          let gain = slope
        end
        let trip = x - out/gain
        if sign gt 0
          let trip_ones = trip
        else
          let trip_zeros = trip
        end
      end
      let probe = probe + 1
    end
    let sign = sign - 2
  end
  let index = index + 1
end
let trip_single = trip_zeros

* long runs at the calibration level, ones and then zeros at once
let sign = 1
let p = k + spacing
let when = start + phase + delay + p*period + lead
let reached = 0
stop when time = $&when
resume
let reached = time[length(time) - 1]
if abs(reached - when) gt 1e-12
  echo memory_stopped_early
  quit 1
end
alter vgate dc = 0
while sign ge -1
  let value = sign*calibration
  alter vlevel dc = $&value
  if sign gt 0
    let x = trip_ones
  else
    let x = trip_zeros
  end
  let k = p + long
  * the recovery after the zeros starts at an odd period, so its probes follow a zero
  let odd = (k + again) - 2*floor((k + again)/2)
  if (sign lt 0) and (odd eq 0)
    let k = k + 1
  end
  let probe = 1
  while probe le 2
    let p = k + (probe - 1)*again
    let when = start + phase + delay + (p - 1)*period + lead
    let reached = 0
    stop when time = $&when
    resume
    let reached = time[length(time) - 1]
    if abs(reached - when) gt 1e-12
      echo memory_stopped_early
      quit 1
    end
    alter vlevel dc = $&x
    let when = start + phase + delay + p*period + read
    let reached = 0
    stop when time = $&when
    resume
    let reached = time[length(time) - 1]
    if abs(reached - when) gt 1e-12
      echo memory_stopped_early
      quit 1
    end
    let last = length(time) - 1
    if slicer eq 0
      let out = v(d0p)[last] - v(d0n)[last]
    end
    if slicer eq 1
      let out = v(d1p)[last] - v(d1n)[last]
    end
    if slicer eq 2
      let out = v(ep)[last] - v(en)[last]
    end
    alter vlevel dc = $&value
    echo memory_probe long 0 $&sign $&probe $&x $&out
    if probe eq 1
      let x1 = x
      let out1 = out
      let move = -out/gain
      if abs(move) lt 0.5e-3
        let move = 0.5e-3*(1 - 2*(out gt 0))
      end
      if abs(move) gt 4e-3
        let move = 4e-3*(1 - 2*(out gt 0))
      end
      let x = x + move
    else
      let slope = (out - out1)/(x - x1)
      if slope gt 0
        let gain = slope
      end
      let trip_long = x - out/gain
    end
    let probe = probe + 1
  end
  let sign = sign - 2
end

* recovery under alternating data after the zeros, one probe a delay
alter vgate dc = 1
let end_run = p
let index = 0
while index lt length(delays)
  let p = end_run + delays[index]
  let x = trip_single + (trip_long - trip_single)*exp(-delays[index]*period/tau)
  let when = start + phase + delay + (p - 1)*period + lead
  let reached = 0
  stop when time = $&when
  resume
  let reached = time[length(time) - 1]
  if abs(reached - when) gt 1e-12
    echo memory_stopped_early
    quit 1
  end
  alter vlevel dc = $&x
  alter vgate dc = 0
  let when = start + phase + delay + p*period + read
  let reached = 0
  stop when time = $&when
  resume
  let reached = time[length(time) - 1]
  if abs(reached - when) gt 1e-12
    echo memory_stopped_early
    quit 1
  end
  let last = length(time) - 1
  if slicer eq 0
    let out = v(d0p)[last] - v(d0n)[last]
  end
  if slicer eq 1
    let out = v(d1p)[last] - v(d1n)[last]
  end
  if slicer eq 2
    let out = v(ep)[last] - v(en)[last]
  end
  alter vgate dc = 1
  let delay_now = delays[index]
  echo memory_probe recovery $&delay_now -1 1 $&x $&out
  let index = index + 1
end
echo memory_end
rusage time
.endc
.end


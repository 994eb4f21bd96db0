front block runs for the model

.include cells/vtc.spice
.include cells/tdc_gate.spice
.include cells/gro.spice
.include cells/latch.spice

.include benches/vtc_fixture.spice
.include benches/ring_load.spice

* +fs, then -fs from 5 ns after the first clk edge
.param level_high=0.725 level_low=0.475
vinp inps 0 pwl(0 {level_high} 15n {level_high} 15.1n {level_low})
vinn inns 0 pwl(0 {level_low} 15n {level_low} 15.1n {level_high})

* window, ring reset and latch strobe of the two conversions, as clkgen times them at tt
vwin win_s 0 pulse(0 {vdd} 10.84n 100p 100p 50n 100n)
rwin win_s win 100
vtest test_s 0 0
rtest test_s test_q 100
vrst rst_s 0 pulse({vdd} 0 10.64n 100p 100p 55.3n 100n)
rrst rst_s rst 100
vlat lat_s 0 pulse(0 {vdd} 61.98n 100p 100p 3n 100n)
rlat lat_s lat 100

* the ring runs on the vtc's own IRING; a copy 20 mV higher gets the same current through a mirror
* of the bench, so that its period change is the ring's alone
vstep vdd_step 0 {vdd+0.02}
vsense iring iring_ring 0
fstep vdd_step iring_step vsense 1

* wire of the detector outputs, as in adc_front
cw_tp tp 0 4f
cw_tn tn 0 4f

xgate vdd 0 tp tn win test_q iring_ring vbp en en_b sign tdc_gate
xring vdd 0 en en_b rst iring_ring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd 0 en en_b iring_ring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load
xstep vdd_step 0 en en_b rst iring_step vbp_step s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 gro
xsload vdd_step 0 en en_b iring_step vbp_step lat s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 ring_load

* the ring phases start from their reset state, as in the channel fixture
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0
+ v(p6)={vdd} v(p7)={vdd} v(p8)={vdd} v(p9)={vdd} v(p10)={vdd} v(p11)={vdd}
+ v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0
+ v(s6)={vdd} v(s7)={vdd} v(s8)={vdd} v(s9)={vdd} v(s10)={vdd} v(s11)={vdd}

.save v(vdd) v(rmp) v(tp) v(tn) v(en) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10)
+ v(p11) v(s0) i(vsense)

.control
set num_threads=1
option method=gear
tran 10p 170n

let thr = 0.5*v(vdd)[0]

* crossings, the first conversion at +fs and the second at -fs
meas tran t_ramp when v(rmp)=$&thr rise=1
meas tran t_tp when v(tp)=$&thr rise=1
meas tran t_tn when v(tn)=$&thr rise=1
meas tran t_tp2 when v(tp)=$&thr rise=2
meas tran t_tn2 when v(tn)=$&thr rise=2
meas tran i_ring avg i(vsense) from=10n to=110n
let iring_ua = i_ring*1e6
echo "iring_ua = $&iring_ua"

* rises of a phase, counted on the saved points
let points = length(time)
let later = time[1,points-1]
let pos = v(p0) gt $&thr
let ring_rises = pos[1,points-1] gt pos[0,points-2]
let pos = v(s0) gt $&thr
let step_rises = pos[1,points-1] gt pos[0,points-2]

* each conversion: start, mean period of both rings, transitions and the extension that puts the
* interval in the middle of its count's step for a ring whose latch takes the edge in flight once it
* is half way; one run leaves half a stage of uncertainty, so the two conversions are averaged
let latency = vector(2)
let period = vector(2)
let period_step = vector(2)
let extension = vector(2)
let counts = vector(2)
let run = 0
while run lt 2
  let which = run + 1
  meas tran en_rise when v(en)=$&thr rise=$&which
  meas tran en_fall when v(en)=$&thr fall=$&which
  meas tran first_tn when v(tn)=$&thr rise=$&which
  meas tran first_tp when v(tp)=$&thr rise=$&which
  let t_first = first_tn
  let t_second = first_tp
  if first_tp lt first_tn
    let t_first = first_tp
    let t_second = first_tn
  end
  meas tran ph0_first when v(p0)=$&thr rise=1 from=$&en_rise
  let latency[run] = ph0_first - t_first

  let inside = (later gt en_rise)*(later lt en_fall)
  let cycles = floor(mean(ring_rises*inside)*(points-1) + 0.5) - 2
  let step_cycles = floor(mean(step_rises*inside)*(points-1) + 0.5) - 2
  meas tran p_second when v(p0)=$&thr rise=2 from=$&en_rise
  meas tran p_last when v(p0)=$&thr rise=last from=$&en_rise to=$&en_fall
  meas tran s_second when v(s0)=$&thr rise=2 from=$&en_rise
  meas tran s_last when v(s0)=$&thr rise=last from=$&en_rise to=$&en_fall
  let period[run] = (p_last - p_second)/cycles
  let period_step[run] = (s_last - s_second)/step_cycles

  * held state 3 ns after EN falls, before the ring is reset
  let t_end = en_fall + 3n
  let before_end = (later gt en_rise)*(later lt t_end)
  let rises = floor(mean(ring_rises*before_end)*(points-1) + 0.5)
  let ones = 0
  let low_bit = 0
  let k = 0
  foreach node p0 p1 p2 p3 p4 p5
    let pair = k + 6
    meas tran v_k find v($node) at=$&t_end
    meas tran v_pair find v(p$&pair) at=$&t_end
    if v_k gt v_pair
      let ones = ones + 1
      if k eq 0
        let low_bit = 1
      end
    end
    let k = k + 1
  end
  let fine = ones
  if low_bit eq 0
    if ones gt 0
      let fine = 12 - ones
    end
  end
  let transitions = 12*(rises - 1) + fine
  if fine eq 0
    let transitions = 12*rises
  end
  let counts[run] = transitions
  let extension[run] = latency[run] + (transitions - 1)*period[run]/12 - (t_second - t_first)
  let run = run + 1
end

let start_latency_ns = mean(latency)*1e9
let period_ns = mean(period)*1e9
let period_step_ns = mean(period_step)*1e9
let period_vdd_ns_v = (period_step_ns - period_ns)/0.02
let en_extension_ns = mean(extension)*1e9
let transitions_high = counts[0]
let transitions_low = counts[1]
echo "start_latency_ns = $&start_latency_ns"
echo "period_ns = $&period_ns"
echo "period_step_ns = $&period_step_ns"
echo "period_vdd_ns_v = $&period_vdd_ns_v"
echo "transitions_high = $&transitions_high"
echo "transitions_low = $&transitions_low"
echo "en_extension_ns = $&en_extension_ns"
.endc

.end

gate and ring runs for the model

.include cells/tdc_gate.spice
.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

* iring_ua is the vtc's ring bias current at this corner, from its own block run
.param iring_ua=10 interval=20n

* supplies, with a ring copy 20 mV higher on the same enable
vdd vdd 0 {vdd}
vstep vdd_step 0 {vdd+0.02}
vss vss 0 0
vbias vdd_bias 0 {vdd}
iring vdd_bias iring {iring_ua*1u}
iring_step vdd_bias iring_step {iring_ua*1u}

* TP first, TN one interval later, inside one window
vtp tp_s 0 pwl(0 0 3n 0 3.1n {vdd})
rtp tp_s tp 100
vtn tn_s 0 pwl(0 0 {3n+interval} 0 {3.1n+interval} {vdd})
rtn tn_s tn 100
vwin win_s 0 pwl(0 0 1n 0 1.1n {vdd})
rwin win_s win 100
vtest test_s 0 0
rtest test_s test_q 100
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_s rst 100
vlat lat 0 0

xgate vdd vss tp tn win test_q iring vbp en en_b sign tdc_gate
xring vdd vss en en_b rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd vss en en_b iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load
xstep vdd_step vss en en_b rst iring_step vbp_step s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 gro
xsload vdd_step vss en en_b iring_step vbp_step lat s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 ring_load

* the ring phases start from their reset state, as in the channel fixture
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0
+ v(p6)={vdd} v(p7)={vdd} v(p8)={vdd} v(p9)={vdd} v(p10)={vdd} v(p11)={vdd}
+ v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0
+ v(s6)={vdd} v(s7)={vdd} v(s8)={vdd} v(s9)={vdd} v(s10)={vdd} v(s11)={vdd}

.save v(vdd) v(tp) v(tn) v(en) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(s0)

.control
set num_threads=1
option method=gear
tran 10p 27n

let thr = 0.5*v(vdd)[0]
meas tran t_first when v(tp)=$&thr rise=1
meas tran t_second when v(tn)=$&thr rise=1
meas tran en_rise when v(en)=$&thr rise=1
meas tran en_fall when v(en)=$&thr fall=1
meas tran ph0_first when v(p0)=$&thr rise=1

let start_latency_ns = (ph0_first - t_first)*1e9
let en_delay_ns = (en_fall - t_second)*1e9
echo "start_latency_ns = $&start_latency_ns"
echo "en_delay_ns = $&en_delay_ns"

* rises of a phase before a time, counted on the saved points
let points = length(time)
let later = time[1,points-1]
let pos = v(p0) gt $&thr
let ring_rises = pos[1,points-1] gt pos[0,points-2]
let pos = v(s0) gt $&thr
let step_rises = pos[1,points-1] gt pos[0,points-2]
let before_stop = later lt en_fall
let cycles = floor(mean(ring_rises*before_stop)*(points-1) + 0.5) - 2
let step_cycles = floor(mean(step_rises*before_stop)*(points-1) + 0.5) - 2

* mean period over the whole cycles of the run, from the second rise, at both supplies
meas tran p_second when v(p0)=$&thr rise=2
meas tran p_last when v(p0)=$&thr rise=last from=0 to=$&en_fall
let period_ns = (p_last - p_second)/cycles*1e9
meas tran s_second when v(s0)=$&thr rise=2
meas tran s_last when v(s0)=$&thr rise=last from=0 to=$&en_fall
let period_step_ns = (s_last - s_second)/step_cycles*1e9
let period_vdd_ns_v = (period_step_ns - period_ns)/0.02
echo "ring_cycles = $&cycles"
echo "step_ring_cycles = $&step_cycles"
echo "period_ns = $&period_ns"
echo "period_step_ns = $&period_step_ns"
echo "period_vdd_ns_v = $&period_vdd_ns_v"

* transitions made, from the PH0 rises and the held state 3 ns after EN falls
let t_end = en_fall + 3n
let before_end = later lt t_end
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
echo "transitions = $&transitions"

* the extension that puts this interval in the middle of its count's step for a ring whose latch
* takes the edge in flight once it is half way; one run leaves half a stage of uncertainty
let stage_ns = period_ns/12
let en_extension_ns = start_latency_ns + (transitions - 1)*stage_ns - (t_second - t_first)*1e9
echo "en_extension_ns = $&en_extension_ns"
.endc
.end

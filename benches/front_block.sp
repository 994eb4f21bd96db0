front block runs for the model

.include cells/vtc.spice
.include cells/tdc_gate.spice
.include cells/gro.spice
.include cells/latch.spice

.include benches/vtc_fixture.spice
.include benches/ring_load.spice

* one conversion at +fs, where the ring runs longest
vinp inps 0 0.725
vinn inns 0 0.475

* window, ring reset and latch strobe, as clkgen times them at tt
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
tran 10p 62n

let thr = 0.5*v(vdd)[0]
meas tran t_first when v(tn)=$&thr rise=1
meas tran t_second when v(tp)=$&thr rise=1
meas tran en_rise when v(en)=$&thr rise=1
meas tran en_fall when v(en)=$&thr fall=1
meas tran ph0_first when v(p0)=$&thr rise=1
meas tran i_ring avg i(vsense) from=10n to=60n
let iring_ua = i_ring*1e6
let start_latency_ns = (ph0_first - t_first)*1e9
echo "iring_ua = $&iring_ua"
echo "start_latency_ns = $&start_latency_ns"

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
let mean_period_ns = (p_last - p_second)/cycles*1e9
meas tran s_second when v(s0)=$&thr rise=2
meas tran s_last when v(s0)=$&thr rise=last from=0 to=$&en_fall
let mean_period_step_ns = (s_last - s_second)/step_cycles*1e9
echo "ring_cycles = $&cycles"
echo "mean_period_ns = $&mean_period_ns"
echo "mean_period_step_ns = $&mean_period_step_ns"

* The ring starts fast and slows as the kick of its start on IRING settles. The periods over the
* first four cycles, the middle and the last four give its start period, its settled period and
* the time constant of an exponential settling between them, in ns from the first crossing.
let last_rise = cycles + 2
let early_end = 6
let late_start = last_rise - 4
meas tran early_b when v(p0)=$&thr rise=$&early_end
meas tran late_a when v(p0)=$&thr rise=$&late_start
let t1 = (early_b - p_second)/4*1e9
let t2 = (late_a - early_b)/(late_start - early_end)*1e9
let t3 = (p_last - late_a)/4*1e9
let c1 = (0.5*(p_second + early_b) - t_first)*1e9
let c2 = (0.5*(early_b + late_a) - t_first)*1e9
let c3 = (0.5*(late_a + p_last) - t_first)*1e9
let settle = 1000
let period_ns = mean_period_ns
let period_start_ns = mean_period_ns
if t2 gt t1
  if t3 gt t2
    let ratio = (t3 - t2)/(t2 - t1)
    let low = 0.2
    let high = 1000
    repeat 60
      let settle = 0.5*(low + high)
      let trial = (exp(-c2/settle) - exp(-c3/settle))/(exp(-c1/settle) - exp(-c2/settle))
      if trial gt ratio
        let high = settle
      else
        let low = settle
      end
    end
    let swing = (t2 - t1)/(exp(-c1/settle) - exp(-c2/settle))
    let period_ns = t2 + swing*exp(-c2/settle)
    let period_start_ns = period_ns - swing
  end
end
let period_settle_ns = settle
let period_vdd_ns_v = period_ns*(mean_period_step_ns/mean_period_ns - 1)/0.02
echo "period_ns = $&period_ns"
echo "period_start_ns = $&period_start_ns"
echo "period_settle_ns = $&period_settle_ns"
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
* takes the edge in flight once it is half way, stepped as the model steps it; one run leaves half
* a stage of uncertainty
let step_time_ns = start_latency_ns
let k = 1
while k lt transitions
  let step_time_ns = step_time_ns + (period_ns - (period_ns - period_start_ns)*exp(-step_time_ns/period_settle_ns))/12
  let k = k + 1
end
let en_extension_ns = step_time_ns - (t_second - t_first)*1e9
echo "en_extension_ns = $&en_extension_ns"
.endc

.end

centre testbench: counts of short intervals of both orders

.include cells/tdc_gate.spice
.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

* interval grid
* The first run crosses 20 ns apart to measure the stage delay. The second run steps the interval
* from +3 to -3 stage delays in quarter steps, one slot each, as a vernier: TN repeats a quarter
* stage later than the slot, so the interval shrinks by a quarter stage from one slot to the next.
.param long=1
.param lsb=100p
.param slot={long ? 40n : 10n}
.param tp_delay={long ? 22n : 2n + 3*lsb}
.param tn_delay=2n
.param tn_period={long ? slot : slot + lsb/4}

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
iring vdd_bias iring 10u

* crossings, window and ring reset in every slot, in the order of the channel
vtp tp_s 0 pulse(0 {vdd} {tp_delay} 100p 100p {slot - 3n - tp_delay} {slot})
rtp tp_s tp 100
vtn tn_s 0 pulse(0 {vdd} {tn_delay} 100p 100p {slot - 3n - tn_delay} {tn_period})
rtn tn_s tn 100
vwin win_s 0 pulse(0 {vdd} 0.7n 100p 100p {slot - 3.5n} {slot})
rwin win_s win 100
vrst rst_s 0 pulse({vdd} 0 0.4n 100p 100p {slot - 3.2n} {slot})
rrst rst_s rst 100
vtest test_q 0 0
vlat lat 0 0

* detector output wires, as in adc_front
cw_tp tp 0 4f
cw_tn tn 0 4f

xgate vdd 0 tp tn win test_q iring vbp en en_b sign tdc_gate
xring vdd 0 en en_b rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd 0 en en_b iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load

* ring phases in their reset state, as in the channel fixture
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0
+ v(p6)={vdd} v(p7)={vdd} v(p8)={vdd} v(p9)={vdd} v(p10)={vdd} v(p11)={vdd}

.save v(vdd) v(tp) v(tn) v(en) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11)

.control
set num_threads=1
option method=gear reltol=1e-4

* stage delay and start latency from a long interval
tran 5p 30n
let half = 0.5*v(vdd)[0]
meas tran en_rise when v(en)=$&half rise=1
meas tran ph0_first when v(p0)=$&half rise=1
meas tran ph0_second when v(p0)=$&half rise=2
meas tran ph0_twelfth when v(p0)=$&half rise=12
let stage = (ph0_twelfth - ph0_second)/120
let stage_ps = stage*1e12
let start_latency_stages = (ph0_first - en_rise)/stage
echo "stage_delay_ps = $&stage_ps"
echo "start_latency_stages = $&start_latency_stages"
set stage_value = "$&stage"

* 25 intervals, the count read from the held phases 6.5 ns after the slot starts, about 4 ns after
* the second crossing
alterparam long=0
alterparam lsb=$stage_value
reset
tran 5p 250n
let half = 0.5*v(vdd)[0]
let stage = $stage_value
let worst = 0
let worst_interval = 0
let worst_count = 0
let k = 0
while k < 25
  let from = k*10n
  let to = from + 7n
  let read = from + 6.5n
  meas tran t_tp when v(tp)=$&half rise=1 from=$&from to=$&to
  meas tran t_tn when v(tn)=$&half rise=1 from=$&from to=$&to

  * the held state is a thermometer code, 1 for each stage that has stepped, read as its length
  let bits = vector(6)
  let j = 0
  while j < 6
    let pair = j + 6
    meas tran v_a find v(p$&j) at=$&read
    meas tran v_b find v(p$&pair) at=$&read
    let bits[j] = v_a gt v_b
    let j = j + 1
  end
  let ones = mean(bits)*6
  let count = 99
  if ones eq 0
    let count = 0
  end
  if bits[0] eq 1
    let count = 99
    if mean(bits[0,ones-1]) eq 1
      let count = ones
    end
  end
  if bits[0] eq 0
    if ones gt 0
      let count = 99
      if mean(bits[6-ones,5]) eq 1
        let count = 12 - ones
      end
    end
  end

  let interval = (t_tp - t_tn)/stage
  let error = abs(count - abs(interval))
  if error gt worst
    let worst = error
    let worst_interval = interval
    let worst_count = count
  end
  echo "slot $&k interval $&interval stages count $&count"
  let k = k + 1
end
echo "worst_interval_stages = $&worst_interval"
echo "worst_count = $&worst_count"
echo "count_error_codes = $&worst"
.endc
.end

vtc transfer sweep

.include cells/vtc.spice
.include cells/tdc_gate.spice
.include cells/gro.spice
.include benches/vtc_fixture.spice

vinp inps 0 dc 0.6
vinn inns 0 dc 0.6

.include benches/gate_load.spice

.control
save v(vdd) v(rmp) v(tp) v(tn)
op
let supply = v(vdd)
set supply = "$&supply"
let half = 0.5*supply
set half = "$&half"
setplot const

* 17 levels of -250 to +250 mV differential around 0.6 V
let levels = vector(17)*31.25e-3 - 0.25
let skew = vector(17)
let first = vector(17)
let last = vector(17)
let k = 0
while k lt 17
  let vp = 0.6 + levels[k]/2
  let vn = 0.6 - levels[k]/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 55n
  meas tran t_ramp when v(rmp)=$half rise=1
  meas tran t_tp when v(tp)=$half rise=1
  meas tran t_tn when v(tn)=$half rise=1
  let skew[k] = t_tp - t_tn
  let first[k] = (t_tp + t_tn - abs(t_tp - t_tn))/2 - t_ramp
  let last[k] = (t_tp + t_tn + abs(t_tp - t_tn))/2 - t_ramp
  * the last pass is +fs, where TN comes first
  set t_first = "$&t_tn"
  destroy all
  let k = k + 1
end

* distance from the line through the end levels
let line = skew[0] + (skew[16] - skew[0])*(levels - levels[0])/(levels[16] - levels[0])
let bow_ps = vecmax(abs(skew - line))*1e12
let span_ps = (skew[16] - skew[0])*1e12
let slope_ps_mv = span_ps/500
let earliest_ns = vecmin(first)*1e9
let latest_ns = vecmax(last)*1e9

* +fs again with a 20 mV, 100 ps vdd step 2 ns after its first crossing
let t0 = $t_first + 2n
let t1 = t0 + 100p
let vhigh = $supply + 20m
alter @vdd[pwl] = [ 0 $supply $&t0 $supply $&t1 $&vhigh 1 $&vhigh ]
tran 20p 55n
meas tran t_tp when v(tp)=$half rise=1
meas tran t_tn when v(tn)=$half rise=1
let step_ps = (t_tp - t_tn)*1e12 - skew[16]*1e12
let step_pct = abs(step_ps)/span_ps*100

let k = 0
while k lt 17
  let level_mv = levels[k]*1e3
  let skew_ps = skew[k]*1e12
  let distance_ps = (skew[k] - line[k])*1e12
  echo "level $&level_mv mV: skew $&skew_ps ps, distance $&distance_ps ps"
  let k = k + 1
end
echo "bow_ps = $&bow_ps"
echo "slope_ps_mv = $&slope_ps_mv"
echo "span_ps = $&span_ps"
echo "earliest_ns = $&earliest_ns"
echo "latest_ns = $&latest_ns"
echo "step_ps = $&step_ps"
echo "step_pct = $&step_pct"
.endc

.end

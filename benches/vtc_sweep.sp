vtc transfer sweep

.include cells/vtc.spice
.include cells/tdc_gate.spice

vdd vdd 0 pwl(0 {vdd} 1 {vdd})
iref iref 0 5u

* one conversion, clk rises at 10 ns
vphr phrs 0 pulse({vdd} 0 10.25n 100p 100p 53.6n 100n)
rphr phrs phr 100
vphi phis 0 pulse({vdd} 0 10.45n 100p 100p 53.7n 100n)
rphi phis phi 100
vphib phibs 0 pulse(0 {vdd} 10.45n 100p 100p 53.7n 100n)
rphib phibs phi_b 100
vphhb phhbs 0 pulse({vdd} 0 10.65n 100p 100p 53.2n 100n)
rphhb phhbs phh_b 100
vrmp rmps 0 pulse(0 {vdd} 10.65n 100p 100p 53.2n 100n)
rrmp rmps rmp 100
vrmpb rmpbs 0 pulse({vdd} 0 10.65n 100p 100p 53.2n 100n)
rrmpb rmpbs rmp_b 100

vinp inps 0 dc 0.6
rinp inps vinp 500
vinn inns 0 dc 0.6
rinn inns vinn 500

xdut vdd 0 vinp vinn iref phr phi phi_b phh_b rmp rmp_b tp tn iring vtc

vwin wins 0 pulse(0 {vdd} 10.65n 100p 100p 50n 100n)
rwin wins win 100
vtestq test_q 0 0
xgate vdd 0 tp tn win test_q en en_b sign tdc_gate
cen en 0 70f
cenb en_b 0 95f
csign sign 0 3f
xringload iring iring 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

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

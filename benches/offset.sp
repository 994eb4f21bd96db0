offset bench

.include cells/vtc.spice
.include cells/tdc_gate.spice

vdd vdd 0 {vdd}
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

* the crossing detectors drive their real next stage
vwin wins 0 pulse(0 {vdd} 10.65n 100p 100p 50n 100n)
rwin wins win 100
vtestq test_q 0 0
xgate vdd 0 tp tn win test_q en en_b sign tdc_gate
* enable load of the ring
cen en 0 70f
cenb en_b 0 95f
csign sign 0 3f
xringload iring iring 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

.control
save v(vdd) v(tp) v(tn)
op
let half = 0.5*v(vdd)
set half = "$&half"

* differential inputs of -2, 0 and +2 mV around 0.6 V
foreach step -1 0 1
  let vp = 0.6 + $step*1m
  let vn = 0.6 - $step*1m
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 45n
  meas tran t_tp when v(tp)=$half rise=1
  meas tran t_tn when v(tn)=$half rise=1
  let skew = t_tp - t_tn
  set skew_$step = "$&skew"
  destroy all
end

* straight line through the three skews, input where the skew is zero
let x = vector(3) - 1
let y = vector(3)
let y[0] = $skew_-1
let y[1] = $skew_0
let y[2] = $skew_1
let slope = mean(x*y)/mean(x*x)
let offset_mv = -mean(y)/slope*2
let gain_ps_mv = slope/2*1e12
let skew_zero_ps = y[1]*1e12
echo "skew_zero_ps = $&skew_zero_ps"
echo "gain_ps_mv = $&gain_ps_mv"
echo "offset_mv = $&offset_mv"
.endc

.end

offset bench

.include cells/vtc.spice
.include cells/tdc_gate.spice
.include cells/gro.spice
.include benches/vtc_fixture.spice

vinp inps 0 dc 0.6
vinn inns 0 dc 0.6

.include benches/gate_load.spice

.control
save v(vdd) v(tp) v(tn) v(sign)
op
let half = 0.5*v(vdd)
set half = "$&half"

* differential inputs of -2, 0 and +2 mV around 0.6 V
foreach step -1 0 1
  let vp = 0.6 + $step*1m
  let vn = 0.6 - $step*1m
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 20p 60n
  meas tran t_tp when v(tp)=$half rise=1
  meas tran t_tn when v(tn)=$half rise=1
  let skew = t_tp - t_tn
  set skew_$step = "$&skew"

  * SIGN is read 3 ns after the later crossing, which comes near 44 ns at ff_hot
  let t_read = t_tp + 3n
  if t_tn gt t_tp
    let t_read = t_tn + 3n
  end
  meas tran v_sign find v(sign) at=$&t_read
  let sign_wrong = (abs(skew) gt 1p) * ((skew gt 0) ne (v_sign gt $half))
  set sign_wrong_$step = "$&sign_wrong"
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

* SIGN against the order of the crossings, which mismatch may swap at these small inputs; an
* exact tie, as in the run without mismatch at zero input, may go either way
let sign_errors = $sign_wrong_-1 + $sign_wrong_0 + $sign_wrong_1
echo "sign_errors = $&sign_errors"
.endc

.end

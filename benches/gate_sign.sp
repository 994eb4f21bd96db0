gate sign testbench

.include cells/tdc_gate.spice
.include cells/gro.spice
.include benches/gate_load.spice

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
iring vdd_bias iring 10u

* crossings 20 ps and 3 ps apart in both orders, one pair in each window
vtp tp_s 0 pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0
+ 120.02n 0 120.12n {vdd} 150n {vdd} 150.1n 0
+ 220n 0 220.1n {vdd} 250n {vdd} 250.1n 0
+ 320.003n 0 320.103n {vdd} 350n {vdd} 350.1n 0)
rtp tp_s tp 100
vtn tn_s 0 pwl(0 0 20.02n 0 20.12n {vdd} 50n {vdd} 50.1n 0
+ 120n 0 120.1n {vdd} 150n {vdd} 150.1n 0
+ 220.003n 0 220.103n {vdd} 250n {vdd} 250.1n 0
+ 320n 0 320.1n {vdd} 350n {vdd} 350.1n 0)
rtn tn_s tn 100

.control
save v(vdd) v(tp) v(tn) v(sign)
tran 0.1n 360n

* SIGN is high when TN crosses first, read 20 ns after the crossings as DONE does
let half = 0.5*v(vdd)[0]
meas tran sign_1 find v(sign) at=40n
meas tran sign_2 find v(sign) at=140n
meas tran sign_3 find v(sign) at=240n
meas tran sign_4 find v(sign) at=340n
let sign_errors = (sign_1 gt half) + (sign_2 lt half) + (sign_3 gt half) + (sign_4 lt half)
echo "sign_errors = $&sign_errors"
.endc
.end

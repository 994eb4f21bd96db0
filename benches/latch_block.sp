latch block testbench

.include cells/latch.spice

vdd vdd 0 {vdd}
vss vss 0 0

* inputs around mid-supply, sign alternates every strobe
vinp inp_s 0 pwl(0 {vdd/2-0.0025} 12n {vdd/2-0.0025} 12.1n {vdd/2+0.0025} 22n {vdd/2+0.0025} 22.1n {vdd/2-0.0025}
+ 32n {vdd/2-0.0025} 32.1n {vdd/2+0.0025} 42n {vdd/2+0.0025} 42.1n 0 50n 0 50.1n {vdd} 53n {vdd} 53.1n 0)
vinn inn_s 0 pwl(0 {vdd/2+0.0025} 12n {vdd/2+0.0025} 12.1n {vdd/2-0.0025} 22n {vdd/2-0.0025} 22.1n {vdd/2+0.0025}
+ 32n {vdd/2+0.0025} 32.1n {vdd/2-0.0025} 42n {vdd/2-0.0025} 42.1n 0 55n 0 55.1n {vdd})
rinp inp_s inp 100
rinn inn_s inn 100
vlat lat_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n 4)
rlat lat_s lat 100

* ring reset after the last strobe, while LAT is low
vrst rst_s 0 pwl(0 0 42n 0 42.1n {vdd} 43n {vdd} 43.1n 0)
rrst rst_s rst 100

xdut vdd vss inp inn lat rst q qb latch
xbufq qo q vdd vss sg13g2_buf_1
xbufqb qbo qb vdd vss sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2p 60n

meas tran vsupply find v(vdd) at=1n
let thr = vsupply/2

* resolve time from the LAT edge to Q, +5 mV then -5 mV
meas tran lat_pos when v(lat)=$&thr rise=2
meas tran q_pos_edge when v(q)=$&thr rise=1 td=$&lat_pos
let resolve_pos_ps = (q_pos_edge - lat_pos)*1e12
meas tran lat_neg when v(lat)=$&thr rise=3
meas tran q_neg_edge when v(q)=$&thr fall=1 td=$&lat_neg
let resolve_neg_ps = (q_neg_edge - lat_neg)*1e12
echo "resolve_pos_ps = $&resolve_pos_ps"
echo "resolve_neg_ps = $&resolve_neg_ps"

* Q held after LAT falls, sampled late in each cycle
meas tran vq_pos find v(q) at=24.9n
meas tran vq_neg find v(q) at=34.9n
meas tran vq_pos2 find v(q) at=41.5n
let q_pos = vq_pos gt thr
let q_neg = vq_neg gt thr
let q_pos_second = vq_pos2 gt thr
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
echo "q_pos_second = $&q_pos_second"

* Q cleared by the reset
meas tran vq_reset find v(q) at=44.9n
let q_cleared = vq_reset lt thr
echo "q_cleared = $&q_cleared"

* input capacitance from the charge of a full-swing step with LAT low
meas tran qinp integ i(vinp) from=49.9n to=52n
meas tran qinn integ i(vinn) from=54.9n to=57n
let inp_cap_ff = abs(qinp)/vsupply*1e15
let inn_cap_ff = abs(qinn)/vsupply*1e15
echo "inp_cap_ff = $&inp_cap_ff"
echo "inn_cap_ff = $&inn_cap_ff"
.endc
.end

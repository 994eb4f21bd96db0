gate and ring test-mode count testbench

.include cells/tdc_gate.spice
.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
iring vdd_bias iring 10u

* one test window of exactly 50 ns, the ring held until 1 ns
vwin win_s 0 pwl(0 0 2n 0 2.1n {vdd} 52n {vdd} 52.1n 0)
rwin win_s win 100
vtest test_s 0 {vdd}
rtest test_s test_q 100
vtp tp 0 0
vtn tn 0 0
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_s rst 100
vlat lat 0 0

xgate vdd vss tp tn win test_q iring vbp en en_b sign tdc_gate
xring vdd vss en en_b rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd vss en en_b iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load

.save v(vdd) v(win) v(en) v(iring) v(vbp) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5p 56n

meas tran vsupply find v(vdd) at=1n
let thr = vsupply/2

* window and enable
meas tran win_rise when v(win)=$&thr rise=1
meas tran win_fall when v(win)=$&thr fall=1
meas tran en_rise when v(en)=$&thr rise=1
meas tran en_fall when v(en)=$&thr fall=1
let win_width_ns = (win_fall - win_rise)*1e9
let en_extension_ps = ((en_fall - en_rise) - (win_fall - win_rise))*1e12
echo "win_width_ns = $&win_width_ns"
echo "en_extension_ps = $&en_extension_ps"

* ring period inside the window
meas tran r3 when v(p0)=$&thr rise=3
meas tran r33 when v(p0)=$&thr rise=33
let period_ns = (r33 - r3)/30*1e9
let stage_delay_ps = period_ns*1e3/12
let en_extension_stages = en_extension_ps/stage_delay_ps
echo "period_ns = $&period_ns"
echo "stage_delay_ps = $&stage_delay_ps"
echo "en_extension_stages = $&en_extension_stages"

* drift across the window, four periods at each end
meas tran s1 when v(p0)=$&thr rise=1 td=3n
meas tran s5 when v(p0)=$&thr rise=5 td=3n
meas tran e1 when v(p0)=$&thr rise=1 td=44n
meas tran e5 when v(p0)=$&thr rise=5 td=44n
let period_start_ns = (s5 - s1)/4*1e9
let period_end_ns = (e5 - e1)/4*1e9
let period_drift_pct = (period_end_ns - period_start_ns)/period_start_ns*100
let half_stage_ps = period_ns*1e3/24
let en_extension_half_stages = en_extension_ps/half_stage_ps
echo "period_start_ns = $&period_start_ns"
echo "period_end_ns = $&period_end_ns"
echo "period_drift_pct = $&period_drift_pct"
echo "half_stage_ps = $&half_stage_ps"
echo "en_extension_half_stages = $&en_extension_half_stages"

* bias lines before the start and across the window
meas tran iring_idle avg v(iring) from=1.5n to=2n
meas tran iring_start avg v(iring) from=3n to=8n
meas tran iring_end avg v(iring) from=46n to=51n
meas tran vbp_idle avg v(vbp) from=1.5n to=2n
meas tran vbp_start avg v(vbp) from=3n to=8n
meas tran vbp_end avg v(vbp) from=46n to=51n
let iring_start_mv = (iring_start - iring_idle)*1e3
let iring_end_mv = (iring_end - iring_idle)*1e3
let vbp_start_mv = (vbp_start - vbp_idle)*1e3
let vbp_end_mv = (vbp_end - vbp_idle)*1e3
echo "iring_start_mv = $&iring_start_mv"
echo "iring_end_mv = $&iring_end_mv"
echo "vbp_start_mv = $&vbp_start_mv"
echo "vbp_end_mv = $&vbp_end_mv"

* every phase step makes exactly one phase rise
let steps = 0
foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11
  let high = v($node) gt thr
  let last = length(high) - 1
  let edges = high[1,last] gt high[0,last-1]
  let rises = mean(edges)*length(edges)
  let steps = steps + rises
end
let expected = 12*50/period_ns
let count_error = steps - expected
echo "count = $&steps"
echo "count_expected = $&expected"
echo "count_error = $&count_error"
let count_error_codes = abs(count_error)
echo "count_error_codes = $&count_error_codes"
.endc
.end

gate block testbench

.include cells/tdc_gate.spice
.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vdd_bias 0 {vdd}
iring vdd_bias iring 10u

* window and mode
* windows at 0 and 100 ns are conversions 10 ns apart, 200 ns is test mode, 260 and 290 ns test the
* sign with 20 ps between the crossings, and at 320 ns only TP crosses
vwin win_s 0 pwl(0 0 0.7n 0 0.8n {vdd} 50.7n {vdd} 50.8n 0 100.7n 0 100.8n {vdd} 150.7n {vdd} 150.8n 0
+ 200.7n 0 200.8n {vdd} 250.7n {vdd} 250.8n 0 260.7n 0 260.8n {vdd} 280.7n {vdd} 280.8n 0
+ 290.7n 0 290.8n {vdd} 310.7n {vdd} 310.8n 0 320.7n 0 320.8n {vdd} 340.7n {vdd} 340.8n 0)
rwin win_s win 100
vtest test_s 0 pwl(0 0 200n 0 200.1n {vdd} 255n {vdd} 255.1n 0)
rtest test_s test_q 100
vtp tp_s 0 pwl(0 0 10n 0 10.1n {vdd} 54n {vdd} 54.1n 0 120n 0 120.1n {vdd} 154n {vdd} 154.1n 0
+ 265n 0 265.1n {vdd} 284n {vdd} 284.1n 0 295.02n 0 295.12n {vdd} 314n {vdd} 314.1n 0
+ 325n 0 325.1n {vdd} 344n {vdd} 344.1n 0)
rtp tp_s tp 100
vtn tn_s 0 pwl(0 0 20n 0 20.1n {vdd} 54n {vdd} 54.1n 0 110n 0 110.1n {vdd} 154n {vdd} 154.1n 0
+ 265.02n 0 265.12n {vdd} 284n {vdd} 284.1n 0 295n 0 295.1n {vdd} 314n {vdd} 314.1n 0)
rtn tn_s tn 100

xdut vdd vss tp tn win test_q iring vbp en en_b sign tdc_gate
xring vdd vss en en_b rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd vss en en_b iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load
vlat lat 0 0
* ring held between windows, as RING_RST does in the channel
vrst rst_s 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 60n 0 60.1n {vdd} 100.4n {vdd} 100.5n 0 160n 0 160.1n {vdd}
+ 200.4n {vdd} 200.5n 0 255n 0 255.1n {vdd} 260.4n {vdd} 260.5n 0 285n 0 285.1n {vdd} 290.4n {vdd} 290.5n 0
+ 315n 0 315.1n {vdd} 320.4n {vdd} 320.5n 0)
rrst rst_s rst 100
xsignbuf sign_out sign vdd vss sg13g2_buf_1

.save v(p0) v(vdd) v(tp) v(tn) v(win) v(en) v(en_b) v(sign) v(test_q)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5p 350n

meas tran vsupply find v(vdd) at=1n
let thr = vsupply/2

* EN from the first crossing, TP first then TN first
meas tran tp_first when v(tp)=$&thr rise=1
meas tran en_rise_tp when v(en)=$&thr rise=1 td=5n
let en_delay_tp_ps = (en_rise_tp - tp_first)*1e12
meas tran tn_first when v(tn)=$&thr rise=1 td=105n
meas tran en_rise_tn when v(en)=$&thr rise=1 td=105n
let en_delay_tn_ps = (en_rise_tn - tn_first)*1e12
let en_delay_diff_ps = abs(en_delay_tp_ps - en_delay_tn_ps)
echo "en_delay_tp_ps = $&en_delay_tp_ps"
echo "en_delay_tn_ps = $&en_delay_tn_ps"
echo "en_delay_diff_ps = $&en_delay_diff_ps"

* EN fall after the second crossing, less the rise delay
meas tran tn_second when v(tn)=$&thr rise=1
meas tran en_fall_1 when v(en)=$&thr fall=1 td=5n
let en_extension_ps = (en_fall_1 - tn_second)*1e12 - en_delay_tp_ps
echo "en_extension_ps = $&en_extension_ps"
meas tran tp_second when v(tp)=$&thr rise=1 td=105n
meas tran en_fall_2 when v(en)=$&thr fall=1 td=105n
let en_extension_tn_first_ps = (en_fall_2 - tp_second)*1e12 - en_delay_tn_ps
echo "en_extension_tn_first_ps = $&en_extension_tn_first_ps"

* the same extensions in ring stage delays, period from the first window
meas tran r2 when v(p0)=$&thr rise=2
meas tran r6 when v(p0)=$&thr rise=6
let stage_delay_ps = (r6 - r2)/4/12*1e12
let en_extension_stages = en_extension_ps/stage_delay_ps
let en_extension_tn_first_stages = en_extension_tn_first_ps/stage_delay_ps
echo "stage_delay_ps = $&stage_delay_ps"
echo "en_extension_stages = $&en_extension_stages"
echo "en_extension_tn_first_stages = $&en_extension_tn_first_stages"

* EN_B against EN
meas tran enb_fall when v(en_b)=$&thr fall=1 td=5n
let en_skew_ps = abs(enb_fall - en_rise_tp)*1e12
echo "en_skew_ps = $&en_skew_ps"
let lo = 0.1*vsupply
let hi = 0.9*vsupply
meas tran en_rise_time trig v(en) val=$&lo rise=1 td=5n targ v(en) val=$&hi rise=1 td=5n
let en_rise_ps = en_rise_time*1e12
echo "en_rise_ps = $&en_rise_ps"

* one side never crosses, EN falls after WIN
meas tran win_fall_3 when v(win)=$&thr fall=1 td=335n
meas tran en_fall_3 when v(en)=$&thr fall=1 td=335n
let en_after_win_ps = (en_fall_3 - win_fall_3)*1e12
echo "en_after_win_ps = $&en_after_win_ps"

* test mode, EN follows WIN
meas tran win_rise_4 when v(win)=$&thr rise=1 td=200n
meas tran win_fall_4 when v(win)=$&thr fall=1 td=200n
meas tran en_rise_4 when v(en)=$&thr rise=1 td=200n
meas tran en_fall_4 when v(en)=$&thr fall=1 td=200n
let test_en_width_ns = (en_fall_4 - en_rise_4)*1e9
let test_win_width_ns = (win_fall_4 - win_rise_4)*1e9
let test_en_extension_ps = (test_en_width_ns - test_win_width_ns)*1e3
echo "test_en_width_ns = $&test_en_width_ns"
echo "test_en_extension_ps = $&test_en_extension_ps"
let test_en_extension_stages = test_en_extension_ps/stage_delay_ps
echo "test_en_extension_stages = $&test_en_extension_stages"

* sign with 20 ps between the crossings, read before TP and TN fall
meas tran vsign_tp_first find v(sign) at=283n
meas tran vsign_tn_first find v(sign) at=313n
meas tran vsign_tn_early find v(sign) at=295.5n
let sign_tp_first = vsign_tp_first gt thr
let sign_tn_first = vsign_tn_first gt thr
let sign_tn_first_early = vsign_tn_early gt thr
echo "sign_tp_first = $&sign_tp_first"
echo "sign_tn_first = $&sign_tn_first"
echo "sign_tn_first_early = $&sign_tn_first_early"
.endc
.end

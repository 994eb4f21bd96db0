clkgen block bench

.include cells/clkgen.spice

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100n 100p 100p 49.9n 100n)
rclk clks clk 100
vtest tests 0 pwl(0 0 250n 0 250.1n {vdd})
rtest tests test 100
vrst rsts 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rsts rst_n 100

xdut vdd 0 clk test rst_n phr phi phi_b phh_b rmp rmp_b win lat done ring_rst test_q clkgen

* gate loads of the switches and the blocks downstream
cphr phr 0 10f
cphi phi 0 140f
cphib phi_b 0 280f
cphhb phh_b 0 40f
crmp rmp 0 10f
crmpb rmp_b 0 10f
cwin win 0 5f
clat lat 0 30f
cdone done 0 10f
cring ring_rst 0 30f
ctestq test_q 0 5f

* the whole-channel decks run with trtol=1, which their XSPICE bridges impose, and the window
* width needs the same step control here
.option trtol=1

.control
tran 0.1n 400n
let half = 0.5*v(vdd)[0]
meas tran t_clk_rise when v(clk)=half rise=2
meas tran t_clk_fall when v(clk)=half fall=2
meas tran t_phr_fall when v(phr)=half fall=2
meas tran t_phi_fall when v(phi)=half fall=2
meas tran t_phhb_fall when v(phh_b)=half fall=2
meas tran t_win_rise when v(win)=half rise=2
meas tran t_win_fall when v(win)=half fall=2
meas tran t_lat_rise when v(lat)=half rise=2
meas tran t_lat_fall when v(lat)=half fall=2
meas tran t_done_rise when v(done)=half rise=2
meas tran t_rmp_fall when v(rmp)=half fall=2
meas tran t_rmp_rise when v(rmp)=half rise=2
meas tran t_phr_rise when v(phr)=half rise=2
meas tran t_phhb_rise when v(phh_b)=half rise=2
meas tran t_phi_rise when v(phi)=half rise=2
meas tran t_ring_rise when v(ring_rst)=half rise=2
meas tran t_ring_fall when v(ring_rst)=half fall=2
meas tran t_testq_rise when v(test_q)=half rise=1
meas tran i_avg avg i(vdd) from=100n to=200n
let phr_open_ns = (t_phr_fall - t_clk_rise)*1e9
let phi_open_ns = (t_phi_fall - t_clk_rise)*1e9
let plate_ns = (t_phhb_fall - t_clk_rise)*1e9
let ramp_start_ns = (t_rmp_rise - t_clk_rise)*1e9
let win_rise_ns = (t_win_rise - t_clk_rise)*1e9
let win_fall_ns = (t_win_fall - t_clk_fall)*1e9
let win_width_error_ps = abs((t_win_fall - t_win_rise) - (t_clk_fall - t_clk_rise))*1e12
let lat_ns = (t_lat_rise - t_clk_fall)*1e9
let lat_end_ns = (t_lat_fall - t_clk_fall)*1e9
let done_ns = (t_done_rise - t_clk_fall)*1e9
let ramp_off_ns = (t_rmp_fall - t_clk_fall)*1e9
let reset_close_ns = (t_phr_rise - t_clk_fall)*1e9
let plate_release_ns = (t_phhb_rise - t_clk_fall)*1e9
let input_close_ns = (t_phi_rise - t_clk_fall)*1e9
let ring_rst_ns = (t_ring_rise - t_clk_fall)*1e9
let ring_release_ns = (t_ring_fall - t_clk_rise)*1e9
let testq_ns = (t_testq_rise - 300e-9)*1e9
let power_uw = -i_avg*v(vdd)[0]*1e6
echo "phr_open_ns = $&phr_open_ns"
echo "phi_open_ns = $&phi_open_ns"
echo "plate_ns = $&plate_ns"
echo "ramp_start_ns = $&ramp_start_ns"
echo "win_rise_ns = $&win_rise_ns"
echo "win_fall_ns = $&win_fall_ns"
echo "win_width_error_ps = $&win_width_error_ps"
echo "lat_ns = $&lat_ns"
echo "lat_end_ns = $&lat_end_ns"
echo "done_ns = $&done_ns"
echo "ramp_off_ns = $&ramp_off_ns"
echo "reset_close_ns = $&reset_close_ns"
echo "plate_release_ns = $&plate_release_ns"
echo "input_close_ns = $&input_close_ns"
echo "ring_rst_ns = $&ring_rst_ns"
echo "ring_release_ns = $&ring_release_ns"
echo "testq_ns = $&testq_ns"
echo "power_uw = $&power_uw"
.endc
.end

power bench: whole channel with the logic as sg13g2 cells, +FS input

.include cells/adc_front.spice
.include build/logic/adc_logic_gates.spice

.param vcm=0.6 fs=0.25

* the logic has its own source only to print its share
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iref iref 0 5u

vinp inps 0 {vcm+fs/2}
vinn inns 0 {vcm-fs/2}
rinp inps inp 500
rinn inns inn 500

vclk clks 0 pulse(0 {vdd} 100n 100p 100p 49.9n 100n)
rclk clks clk 100
* reset falls after t=0, because the co-simulated flops act only on an edge
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 50n 0 50.1n {vdd})
rrst rsts rst_n 100
vtest test 0 0

xfront vdd 0 inp inn iref clk rst_n test
+ clk_d rst_n_d done_d ring_rst_d ph0_d ph3_d q0_d q1_d q2_d q3_d q4_d q5_d sign_d test_q_d adc_front
xlogic vddl 0 clk_d rst_n_d done_d ring_rst_d ph0_d ph3_d q0_d q1_d q2_d q3_d q4_d q5_d sign_d test_q_d
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_logic_gates
cd0 dout0 0 10f
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
cd4 dout4 0 10f
cd5 dout5 0 10f
cd6 dout6 0 10f
cd7 dout7 0 10f
cd8 dout8 0 10f
cd9 dout9 0 10f

* the operating point of this deck fails at some corners with the default Newton start;
* it converges by gmin stepping with a 10 Gohm shunt on every node (0.1 nA at 1 V)
.option rshunt=1e10 noopiter

.control
save clk vdd vddl vdd#branch vddl#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
tran 0.1n 420n
set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* two conversions after one unjudged, from the second to the fourth rising edge of clk
let half = 0.5*vecmax(v(vdd))
meas tran t_from when v(clk)=$&half rise=2
meas tran t_to when v(clk)=$&half rise=4
meas tran i_front avg i(vdd) from=$&t_from to=$&t_to
meas tran i_logic avg i(vddl) from=$&t_from to=$&t_to
let front_power_uw = -i_front*vecmax(v(vdd))*1e6
let logic_power_uw = -i_logic*vecmax(v(vdd))*1e6
let power_uw = front_power_uw + logic_power_uw
echo "front_power_uw = $&front_power_uw"
echo "logic_power_uw = $&logic_power_uw"
echo "power_uw = $&power_uw"
.endc
.end

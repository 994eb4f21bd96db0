power bench: whole channel with the logic as sg13g2 cells, +FS input

.include cells/adc_front.spice
.include build/logic/adc_logic_gates.spice
.include benches/channel_fixture.spice

.param vcm=0.6 fs=0.25

* the logic has its own source only to print its share
vddl vddl 0 {vdd}

vinp inps 0 {vcm+fs/2}
vinn inns 0 {vcm-fs/2}

vtest tests 0 0
rtest tests test 100

* front and logic under the fixture's instance name, so its initial conditions apply
.subckt power_dut VDD VDDL VSS INP INN IREF CLK RST_N TEST
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
xfront VDD VSS INP INN IREF CLK RST_N TEST
+ CLK_D RST_N_D DONE_D RING_RST_D PH0_D PH3_D Q0_D Q1_D Q2_D Q3_D Q4_D Q5_D SIGN_D TEST_Q_D adc_front
xlogic VDDL VSS CLK_D RST_N_D DONE_D RING_RST_D PH0_D PH3_D Q0_D Q1_D Q2_D Q3_D Q4_D Q5_D SIGN_D TEST_Q_D
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 adc_logic_gates
.ends power_dut

xdut vdd vddl 0 inp inn iref clk rst_n test dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 power_dut

* without XSPICE bridges trtol stays at 7, and the trapezoidal method stopped on a clkgen chain
* node with a timestep too small; gear does not
.option method=gear

.control
save clk vdd vddl vdd#branch vddl#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
tran 0.1n 310n
set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* one conversion after one unjudged, from the second to the third rising edge of clk; every
* conversion of the constant +FS input draws the same charge
let half = 0.5*vecmax(v(vdd))
meas tran t_from when v(clk)=$&half rise=2
meas tran t_to when v(clk)=$&half rise=3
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

* fixture of the whole-channel benches; the bench adds the input levels, TEST and the dut

vdd vdd 0 pwl(0 {vdd} 1 {vdd})
iref iref 0 5u

rinp inps inp 500
rinn inns inn 500

vclk clks 0 pulse(0 {vdd} 100n 100p 100p 49.9n 100n)
rclk clks clk 100

* reset is low at the operating point, where it defines the TEST_Q flop, and falls again after
* t=0, because the co-simulated flops act only on an edge
vrst rsts 0 pwl(0 0 0.5n 0 0.6n {vdd} 1n {vdd} 1.1n 0 50n 0 50.1n {vdd})
rrst rsts rst_n 100

* ring phases in their reset state
* The six hold latches of the ring are bistable until RING_RST overpowers them, and gmin and source
* stepping failed at that fold. The reset state is therefore the phases' initial condition, which is
* released at t=0 and held by RING_RST from there.
.ic v(xdut.xfront.ph0)=0 v(xdut.xfront.ph1)=0 v(xdut.xfront.ph2)=0 v(xdut.xfront.ph3)=0 v(xdut.xfront.ph4)=0 v(xdut.xfront.ph5)=0
+ v(xdut.xfront.ph6)={vdd} v(xdut.xfront.ph7)={vdd} v(xdut.xfront.ph8)={vdd} v(xdut.xfront.ph9)={vdd} v(xdut.xfront.ph10)={vdd} v(xdut.xfront.ph11)={vdd}

* bus loads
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

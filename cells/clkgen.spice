* clkgen: switch phases, window, latch strobe, capture and ring reset from CLK

.subckt clkgen_inv A Y VDD VSS wn=0.3u wp=0.75u l=0.13u
* pmos 2.5 times the nmos puts the threshold near vdd/2, so rise and fall delays match
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkgen_inv

.subckt clkgen_nor2 A B Y VDD VSS wn=0.3u wp=1.5u
* series pmos twice the inverter's for about the same pull-up
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
cw_mid mid VSS 0.3f
.ends clkgen_nor2

* pair of inverters, one delay step of the chain
.subckt clkgen_step A Y TAP VDD VSS l=0.13u
x1 A mid VDD VSS clkgen_inv l={l}
x2 mid Y VDD VSS clkgen_inv l={l}
* equal loads on both inverters keep rise and fall delays equal along the chain
x3 Y TAP VDD VSS clkgen_inv
x4 mid dummy VDD VSS clkgen_inv

* wire loads
cw_mid mid VSS 0.5f
cw_y Y VSS 0.5f
cw_tap TAP VSS 0.5f
cw_dummy dummy VSS 0.5f
.ends clkgen_step

.subckt clkgen VDD VSS CLK TEST RST_N PHR PHI PHI_B PHH_B RMP RMP_B WIN LAT DONE RING_RST TEST_Q

* clk input, threshold near vdd/2 so that both edges keep the 50 ns high time
xin0 CLK clkb VDD VSS clkgen_inv wn=0.5u wp=1.25u $ small load on the 100 ohm clock source
xin1 clkb c0 VDD VSS clkgen_inv wn=0.5u wp=1.25u $ drives the chain and its first tap

* fine chain, 0.26 um gates for about 100 ps a step
xf1 c0 f1 t1 VDD VSS clkgen_step l=0.26u
xf2 f1 f2 t2 VDD VSS clkgen_step l=0.26u
xf3 f2 f3 t3 VDD VSS clkgen_step l=0.26u
xf4 f3 f4 t4 VDD VSS clkgen_step l=0.26u
xf5 f4 f5 t5 VDD VSS clkgen_step l=0.26u
xf6 f5 f6 t6 VDD VSS clkgen_step l=0.26u
xf7 f6 f7 t7 VDD VSS clkgen_step l=0.26u
xf8 f7 f8 t8 VDD VSS clkgen_step l=0.26u

* coarse chain, long gates for about 0.5 ns a step
xc1 f8 k1 u1 VDD VSS clkgen_step l=0.6u
xc2 k1 k2 u2 VDD VSS clkgen_step l=0.6u
xc3 k2 k3 u3 VDD VSS clkgen_step l=0.6u
xc4 k3 k4 u4 VDD VSS clkgen_step l=0.6u
xc5 k4 k5 u5 VDD VSS clkgen_step l=0.6u
xc6 k5 k6 u6 VDD VSS clkgen_step l=0.6u
xc7 k6 k7 u7 VDD VSS clkgen_step l=0.6u
xc8 k7 k8 u8 VDD VSS clkgen_step l=0.6u

* taps, inverted once by the step's tap inverter
xd03 t1 d03 VDD VSS clkgen_inv
xd05 t2 d05 VDD VSS clkgen_inv
xd07 t4 d07 VDD VSS clkgen_inv
xd12 t8 d12 VDD VSS clkgen_inv
xd30 u3 d30 VDD VSS clkgen_inv
xd40 u5 d40 VDD VSS clkgen_inv
xd45 u6 d45 VDD VSS clkgen_inv
xd50 u7 d50 VDD VSS clkgen_inv

* reset switch closed from 54 ns to 0.3 ns
xphr d03 d40 phrb VDD VSS clkgen_nor2
xphr1 phrb phr1 VDD VSS clkgen_inv
xphr2 phr1 PHR VDD VSS clkgen_inv wn=1u wp=2.5u $ two small reset switches and the wire

* input switch closed from 54.5 ns to 0.5 ns, after the bottom plate leaves vdd
xphi d05 d45 phi0 VDD VSS clkgen_nor2
xphi1 phi0 phi1 VDD VSS clkgen_inv wn=1u wp=2.5u $ fans out to both switch drivers
xphi2 phi1 PHI VDD VSS clkgen_inv wn=3u wp=7.5u $ 140 fF of input switch gates, edge about 100 ps
xphib1 phi1 phi2 VDD VSS clkgen_inv wn=1u wp=2.5u $ same delay as xphi1
xphib2 phi2 PHI_B VDD VSS clkgen_inv wn=4u wp=10u $ 280 fF of pmos switch gates

* bottom plate to vdd from 0.7 ns to 54 ns
xphh d07 d40 phh0 VDD VSS clkgen_nor2
xphh1 phh0 phh1 VDD VSS clkgen_inv wn=0.6u wp=1.5u $ taper to the plate driver
xphh2 phh1 PHH_B VDD VSS clkgen_inv wn=2u wp=5u $ two 8 um plate switches

* ramp on with the plate, never in test mode
xrmp phh0 TEST_Q rmp0 VDD VSS clkgen_nor2
xrmp1 rmp0 rmp1 VDD VSS clkgen_inv
xrmp2 rmp1 RMP VDD VSS clkgen_inv wn=0.6u wp=1.5u $ steering gates only
xrmp3 rmp0 RMP_B VDD VSS clkgen_inv wn=0.6u wp=1.5u $ as xrmp2

* window, both edges from the same tap
xwin1 d07 win1 VDD VSS clkgen_inv
xwin2 win1 WIN VDD VSS clkgen_inv wn=0.6u wp=1.5u $ tdc_gate inputs; balanced so both WIN edges see the same delay

* latch strobe, capture and ring reset
xlat1 d12 lat1 VDD VSS clkgen_inv
xlat2 lat1 lat2 VDD VSS clkgen_inv wn=0.5u wp=1.25u
xlat3 lat2 LAT VDD VSS clkgen_inv wn=1u wp=2.5u $ six latch tails
xdone1 d30 done1 VDD VSS clkgen_inv
xdone2 done1 done2 VDD VSS clkgen_inv
xdone3 done2 DONE VDD VSS clkgen_inv wn=0.6u wp=1.5u $ one kit buffer
xrst d03 d50 rst0 VDD VSS clkgen_nor2
xrst1 rst0 rst1 VDD VSS clkgen_inv
xrst2 rst1 RING_RST VDD VSS clkgen_inv wn=1u wp=2.5u $ twelve ring reset gates and a buffer

* test flag of the window that this edge opens
xtest TEST_Q testq_n CLK TEST RST_N VDD VSS sg13g2_dfrbp_1

* wire loads
cw_clkb clkb VSS 1f
cw_c0 c0 VSS 1f
cw_d03 d03 VSS 2f
cw_d05 d05 VSS 2f
cw_d07 d07 VSS 3f
cw_d12 d12 VSS 2f
cw_d30 d30 VSS 2f
cw_d40 d40 VSS 3f
cw_d45 d45 VSS 2f
cw_d50 d50 VSS 2f
cw_phrb phrb VSS 1f
cw_phi0 phi0 VSS 1f
cw_phi1 phi1 VSS 1f
cw_phi2 phi2 VSS 1f
cw_phh0 phh0 VSS 2f
cw_rmp0 rmp0 VSS 1f
cw_rst0 rst0 VSS 1f
cw_lat1 lat1 VSS 1f
cw_lat2 lat2 VSS 1f
cw_done1 done1 VSS 1f
cw_done2 done2 VSS 1f
cw_phr PHR VSS 5f
cw_phi PHI VSS 5f
cw_phib PHI_B VSS 5f
cw_phhb PHH_B VSS 5f
cw_rmp RMP VSS 5f
cw_rmpb RMP_B VSS 5f
cw_win WIN VSS 3f
cw_lat LAT VSS 8f
cw_done DONE VSS 3f
cw_ringrst RING_RST VSS 8f
cw_testq TEST_Q VSS 3f
cw_phr1 phr1 VSS 1f
cw_phh1 phh1 VSS 1f
cw_rmp1 rmp1 VSS 1f
cw_win1 win1 VSS 1f
cw_rst1 rst1 VSS 1f
cw_testq_n testq_n VSS 1f
.ends clkgen

.subckt adc_logic_cosim VDD VSS CLK RST_N DONE RING_RST PH0 PH3 Q0 Q1 Q2 Q3 Q4 Q5 SIGN TEST_Q
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9

* inputs
* one threshold at half the corner's supply and without a band, because an input passing
* through an unknown state can give two edges and double-count the ring
abridge_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(DONE VSS) %vd(RING_RST VSS) %vd(PH0 VSS) %vd(PH3 VSS)
+ %vd(Q5 VSS) %vd(Q4 VSS) %vd(Q3 VSS) %vd(Q2 VSS) %vd(Q1 VSS) %vd(Q0 VSS) %vd(SIGN VSS) %vd(TEST_Q VSS)]
+ [clk_d rst_n_d done_d ring_rst_d ph0_d ph3_d q5_d q4_d q3_d q2_d q1_d q0_d sign_d test_q_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic as a Verilator library, ports in the order of the module, vectors msb first
* The Icarus bridge (ivlng) deadlocked in about one run of twenty, so Verilator is used.
* Every input starts at 0 and the flops act only on edges, so a bench must bring RST_N
* low after t=0; held low from t=0 it never resets the logic.
acosim [clk_d rst_n_d done_d ring_rst_d ph0_d ph3_d q5_d q4_d q3_d q2_d q1_d q0_d sign_d test_q_d]
+ [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] logic_image
.model logic_image d_cosim simulation="$ROOT/build/logic/adc_logic.so" delay=100p

* outputs
abridge_out [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d]
+ [%vd(DOUT0 VSS) %vd(DOUT1 VSS) %vd(DOUT2 VSS) %vd(DOUT3 VSS) %vd(DOUT4 VSS) %vd(DOUT5 VSS)
+ %vd(DOUT6 VSS) %vd(DOUT7 VSS) %vd(DOUT8 VSS) %vd(DOUT9 VSS)] logic_output
* high level at the corner's supply
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

.ends

* adc_channel: the whole channel, with the logic as one Icarus co-simulation

.include adc_front.spice
.include adc_logic_cosim.spice

.subckt adc_channel VDD VSS VINP VINN IREF CLK RST_N TEST
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9

xfront VDD VSS VINP VINN IREF CLK RST_N TEST
+ CLK_D RST_N_D DONE_D RING_RST_D PH0_D PH3_D Q0_D Q1_D Q2_D Q3_D Q4_D Q5_D SIGN_D TEST_Q_D adc_front

xlogic VDD VSS CLK_D RST_N_D DONE_D RING_RST_D PH0_D PH3_D Q0_D Q1_D Q2_D Q3_D Q4_D Q5_D SIGN_D TEST_Q_D
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 adc_logic_cosim
.ends adc_channel

* adc_front: analog blocks of the channel and the kit buffers that feed the logic

.include clkgen.spice
.include vtc.spice
.include tdc_gate.spice
.include gro.spice
.include latch.spice

.subckt adc_front VDD VSS VINP VINN IREF CLK RST_N TEST
+ CLK_D RST_N_D DONE_D RING_RST_D PH0_D PH3_D Q0_D Q1_D Q2_D Q3_D Q4_D Q5_D SIGN_D TEST_Q_D

xclkgen VDD VSS CLK TEST RST_N PHR PHI PHI_B PHH_B RMP RMP_B WIN LAT DONE RING_RST TEST_Q clkgen
xvtc VDD VSS VINP VINN IREF PHR PHI PHI_B PHH_B RMP RMP_B TP TN IRING vtc
xgate VDD VSS TP TN WIN TEST_Q IRING VBP EN EN_B SIGN tdc_gate
xgro VDD VSS EN EN_B RING_RST IRING VBP PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 gro

* phase latches, one per stage
xlatch0 VDD VSS PH0 PH6 LAT RING_RST Q0 QB0 latch
xlatch1 VDD VSS PH1 PH7 LAT RING_RST Q1 QB1 latch
xlatch2 VDD VSS PH2 PH8 LAT RING_RST Q2 QB2 latch
xlatch3 VDD VSS PH3 PH9 LAT RING_RST Q3 QB3 latch
xlatch4 VDD VSS PH4 PH10 LAT RING_RST Q4 QB4 latch
xlatch5 VDD VSS PH5 PH11 LAT RING_RST Q5 QB5 latch

* buffers to the logic
xbclk CLK_D CLK VDD VSS sg13g2_buf_1
xbrst RST_N_D RST_N VDD VSS sg13g2_buf_1
xbdone DONE_D DONE VDD VSS sg13g2_buf_1
xbring RING_RST_D RING_RST VDD VSS sg13g2_buf_1
xbph0 PH0_D PH0 VDD VSS sg13g2_buf_1
xbph3 PH3_D PH3 VDD VSS sg13g2_buf_1
xbq0 Q0_D Q0 VDD VSS sg13g2_buf_1
xbq1 Q1_D Q1 VDD VSS sg13g2_buf_1
xbq2 Q2_D Q2 VDD VSS sg13g2_buf_1
xbq3 Q3_D Q3 VDD VSS sg13g2_buf_1
xbq4 Q4_D Q4 VDD VSS sg13g2_buf_1
xbq5 Q5_D Q5 VDD VSS sg13g2_buf_1
xbsign SIGN_D SIGN VDD VSS sg13g2_buf_1
xbtest TEST_Q_D TEST_Q VDD VSS sg13g2_buf_1

* wire loads between blocks
cw_phr PHR VSS 10f
cw_phi PHI VSS 10f
cw_phib PHI_B VSS 10f
cw_phhb PHH_B VSS 10f
cw_rmp RMP VSS 8f
cw_rmpb RMP_B VSS 8f
cw_win WIN VSS 5f
cw_lat LAT VSS 10f
cw_done DONE VSS 5f
cw_ringrst RING_RST VSS 10f
cw_testq TEST_Q VSS 5f
cw_tp TP VSS 4f
cw_tn TN VSS 4f
cw_en EN VSS 10f
cw_enb EN_B VSS 10f
cw_sign SIGN VSS 3f
cw_iring IRING VSS 8f
cw_vbp VBP VSS 8f
cw_ph0 PH0 VSS 3f
cw_ph1 PH1 VSS 3f
cw_ph2 PH2 VSS 3f
cw_ph3 PH3 VSS 3f
cw_ph4 PH4 VSS 3f
cw_ph5 PH5 VSS 3f
cw_ph6 PH6 VSS 3f
cw_ph7 PH7 VSS 3f
cw_ph8 PH8 VSS 3f
cw_ph9 PH9 VSS 3f
cw_ph10 PH10 VSS 3f
cw_ph11 PH11 VSS 3f
cw_q0 Q0 VSS 2f
cw_q1 Q1 VSS 2f
cw_q2 Q2 VSS 2f
cw_q3 Q3 VSS 2f
cw_q4 Q4 VSS 2f
cw_q5 Q5 VSS 2f
cw_clkd CLK_D VSS 5f
cw_rstd RST_N_D VSS 5f
cw_doned DONE_D VSS 5f
cw_ringd RING_RST_D VSS 5f
cw_ph0d PH0_D VSS 5f
cw_ph3d PH3_D VSS 5f
cw_signd SIGN_D VSS 5f
cw_testd TEST_Q_D VSS 5f
cw_clk CLK VSS 2f
cw_test TEST VSS 2f
cw_rst_n RST_N VSS 2f
cw_vinp VINP VSS 2f
cw_vinn VINN VSS 2f
cw_iref IREF VSS 2f
cw_qb0 QB0 VSS 1f
cw_qb1 QB1 VSS 1f
cw_qb2 QB2 VSS 1f
cw_qb3 QB3 VSS 1f
cw_qb4 QB4 VSS 1f
cw_qb5 QB5 VSS 1f
cw_q0_d Q0_D VSS 1f
cw_q1_d Q1_D VSS 1f
cw_q2_d Q2_D VSS 1f
cw_q3_d Q3_D VSS 1f
cw_q4_d Q4_D VSS 1f
cw_q5_d Q5_D VSS 1f
.ends adc_front

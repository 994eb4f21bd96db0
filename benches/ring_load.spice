* what the ring drives in adc_front: latches, buffers of PH0 and PH3, wires between blocks
.subckt ring_load VDD VSS EN EN_B IRING VBP LAT PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11
xlatch0 VDD VSS PH0 PH6 LAT VSS q0 qb0 latch
xlatch1 VDD VSS PH1 PH7 LAT VSS q1 qb1 latch
xlatch2 VDD VSS PH2 PH8 LAT VSS q2 qb2 latch
xlatch3 VDD VSS PH3 PH9 LAT VSS q3 qb3 latch
xlatch4 VDD VSS PH4 PH10 LAT VSS q4 qb4 latch
xlatch5 VDD VSS PH5 PH11 LAT VSS q5 qb5 latch
xbuf0 b0 PH0 VDD VSS sg13g2_buf_1
xbuf3 b3 PH3 VDD VSS sg13g2_buf_1
xqbuf0 qo0 q0 VDD VSS sg13g2_buf_1
xqbuf1 qo1 q1 VDD VSS sg13g2_buf_1
xqbuf2 qo2 q2 VDD VSS sg13g2_buf_1
xqbuf3 qo3 q3 VDD VSS sg13g2_buf_1
xqbuf4 qo4 q4 VDD VSS sg13g2_buf_1
xqbuf5 qo5 q5 VDD VSS sg13g2_buf_1
cw_en EN VSS 10f
cw_enb EN_B VSS 10f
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
.ends ring_load

.subckt tdc_gate VDD VSS TP TN WIN TEST_Q EN EN_B SIGN

* first crossing
xnanya any_b TP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel nmos, equal delay from TP and TN
xnanyb any_b TN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpanya any_mid TP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pmos only matter when TP and TN fall
xpanyb any_b TN any_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* half-stage delays
xntpd1 tp_d1 TP VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long l, two of them make about 50 ps
xptpd1 tp_d1 TP VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xntpd2 tp_d tp_d1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xptpd2 tp_d tp_d1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xntnd1 tn_d1 TN VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copy of the TP delay
xptnd1 tn_d1 TN VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xntnd2 tn_d tn_d1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xptnd2 tn_d tn_d1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnwind1 win_d1 WIN VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copy of the TP delay
xpwind1 win_d1 WIN VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnwind2 win_d win_d1 VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpwind2 win_d win_d1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* second crossing
* two nand stacks with swapped order, so the last input to arrive sees the same stack from either side
xpbotha both_b tp_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standard gate sizes
xpbothb both_b tn_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbotha1 both_b tp_d both_m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbotha2 both_m1 tn_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbothb1 both_b tn_d both_m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbothb2 both_m2 tp_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnboth both both_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpboth both both_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable logic
xnconva conv any_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnconvb conv both VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpconva conv_mid any_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpconvb conv both conv_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnruna run_b TEST_Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnrunb run_b conv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpruna run_mid TEST_Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xprunb run_b conv run_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnwinxa win_x_b WIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnwinxb win_x_b win_d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwinxa winx_mid WIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpwinxb win_x_b win_d winx_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnena en_int win_x_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnenb en_int run_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpena en_mid win_x_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpenb en_int run_b en_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* drivers
* EN_B goes through an always-on transmission gate in place of an inverter, so both outputs switch together
xnpre en_pre_b en_int VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the EN output stage
xppre en_pre_b en_int VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xntg en_pre VDD en_int VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ delay matched to xnpre
xptg en_pre VSS en_int VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ delay matched to xppre
xndrven EN en_pre_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ edges under 50 ps into the gro enable load
xpdrven EN en_pre_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the nmos
xndrvenb EN_B en_pre VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same as the EN stage
xpdrvenb EN_B en_pre VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sign mutex
xpmtpa m_tp TP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpmtpb m_tp m_tn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnmtpa m_tp TP mtp_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ symmetric pair, resolves a few ps
xnmtpb mtp_mid m_tn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpmtna m_tn TN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpmtnb m_tn m_tp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnmtna m_tn TN mtn_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnmtnb mtn_mid m_tp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* metastability filter
* the pmos source sits on the other mutex node, so the output stays low until the pair has split by a threshold
xpftn f_tn m_tn m_tp VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on only when m_tn is a threshold below m_tp
xnftn f_tn m_tn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds f_tn low while undecided
xpftp f_tp m_tp m_tn VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummy half, keeps the mutex loads equal
xnftp f_tp m_tp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnsign1 sign_b f_tn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpsign1 sign_b f_tn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnsign2 SIGN sign_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one sg13g2_buf_1
xpsign2 SIGN sign_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xndummy1 f_tp_b f_tp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the load on f_tn
xpdummy1 f_tp_b f_tp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cw_tp TP VSS 3f
cw_tn TN VSS 3f
cw_win WIN VSS 2f
cw_any_b any_b VSS 1f
cw_both_b both_b VSS 1f
cw_conv conv VSS 1f
cw_run_b run_b VSS 1f
cw_en_int en_int VSS 1f
cw_en_pre en_pre VSS 1f
cw_en_pre_b en_pre_b VSS 1f
cw_m_tp m_tp VSS 1f
cw_m_tn m_tn VSS 1f
cw_f_tn f_tn VSS 1f
cw_sign SIGN VSS 2f
cw_any_mid any_mid VSS 0.5f
cw_tp_d1 tp_d1 VSS 1f
cw_tp_d tp_d VSS 1f
cw_tn_d1 tn_d1 VSS 1f
cw_tn_d tn_d VSS 1f
cw_win_d1 win_d1 VSS 1f
cw_win_d win_d VSS 1f
cw_both_m1 both_m1 VSS 1f
cw_both_m2 both_m2 VSS 1f
cw_both both VSS 1f
cw_conv_mid conv_mid VSS 0.5f
cw_run_mid run_mid VSS 0.5f
cw_win_x_b win_x_b VSS 1f
cw_winx_mid winx_mid VSS 0.5f
cw_en_mid en_mid VSS 0.5f
cw_mtp_mid mtp_mid VSS 0.5f
cw_mtn_mid mtn_mid VSS 0.5f
cw_f_tp f_tp VSS 1f
cw_sign_b sign_b VSS 1f
cw_f_tp_b f_tp_b VSS 1f
.ends

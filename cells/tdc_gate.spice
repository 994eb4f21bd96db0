* half a ring stage: starve devices as in gro_stage, enables held on
.subckt tdc_half VDD VSS VBN VBP IN OUT
xhead top VBP VDD VDD sg13_lv_pmos w=31.05u l=0.3u ng=9 ad=5.2785p as=5.865p pd=35.28u ps=39.7u $ the ring's header
xpen ptop VSS top VDD sg13_lv_pmos w=14.4u l=0.13u ng=4 ad=2.448p as=3.06p pd=15.76u ps=21.3u
xpin OUT IN ptop ptop sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u
xnin OUT IN nbot VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
xnen nbot VDD bot VSS sg13_lv_nmos w=5.4u l=0.13u ng=2 ad=0.918p as=1.836p pd=6.08u ps=12.16u
xfoot bot VBN VSS VSS sg13_lv_nmos w=7.74u l=0.3u ng=9 ad=1.3158p as=1.462p pd=10.6u ps=11.9u $ the ring's footer
xnload VSS OUT VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u $ with the gate it drives, about half a phase
xpload VDD OUT VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
cw_top top VSS 0.5f
cw_ptop ptop VSS 0.5f
cw_nbot nbot VSS 0.5f
cw_bot bot VSS 0.5f
cw_out OUT VSS 1f
.ends tdc_half

.subckt tdc_gate VDD VSS TP TN WIN TEST_Q IRING VBP EN EN_B SIGN

* first crossing
xnanya any_b TP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ parallel nmos, equal delay from TP and TN
xnanyb any_b TN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* two pmos stacks with swapped order, so either input first leaves the same charge on any_b
xpanya1 any_m1 TP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpanya2 any_b TN any_m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpanyb1 any_m2 TN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpanyb2 any_b TP any_m2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* second crossing
* two nand stacks with swapped order, so the last input to arrive sees the same stack from either side
xpbotha both_b TP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standard gate sizes
xpbothb both_b TN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbotha1 both_b TP both_m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbotha2 both_m1 TN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbothb1 both_b TN both_m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnbothb2 both_m2 TP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* half-stage delays
* each is half a ring stage, a starved inverter with the ring's header and footer on the ring's own bias
* lines and about half a phase of load, so the extension follows the ring at every corner
xhalfboth VDD VSS IRING VBP both_b both tdc_half
xhalfwin VDD VSS IRING VBP WIN win_late_b tdc_half
xnwinb win_b WIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpwinb win_b WIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable logic
xnconva conv any_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnconvb conv both VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpconva conv_mid any_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpconvb conv both conv_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnruna run_b TEST_Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnrunb run_b conv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpruna run_mid TEST_Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xprunb run_b conv run_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* en_int is low once the delayed window is over or the run is over; the window half is an and of WIN
* inverted and its half-stage copy, so that the late edge of either mode passes one rising replica
* output and one nmos stack
xnena en_int win_b en_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ twice the single nmos for the series pair
xnenb en_m win_late_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnenc en_int run_b VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u $ sets the conversion extension to half a stage at tt
xpena en_p win_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpenb en_p win_late_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpenc en_int run_b en_p VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
cw_any_m1 any_m1 VSS 0.5f
cw_any_m2 any_m2 VSS 0.5f
cw_win_late_b win_late_b VSS 1f
cw_win_b win_b VSS 1f
cw_both_m1 both_m1 VSS 1f
cw_both_m2 both_m2 VSS 1f
cw_both both VSS 1f
cw_conv_mid conv_mid VSS 0.5f
cw_run_mid run_mid VSS 0.5f
cw_en_m en_m VSS 0.5f
cw_en_p en_p VSS 0.5f
cw_mtp_mid mtp_mid VSS 0.5f
cw_mtn_mid mtn_mid VSS 0.5f
cw_f_tp f_tp VSS 1f
cw_sign_b sign_b VSS 1f
cw_f_tp_b f_tp_b VSS 1f
.ends

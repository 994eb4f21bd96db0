* half a ring stage: starve devices as in gro_stage, enables held on
.subckt tdc_half VDD VSS VBN VBP IN CLR OUT
xhead top VBP VDD VDD sg13_lv_pmos w=31.05u l=0.3u ng=9 ad=5.2785p as=5.865p pd=35.28u ps=39.7u $ the ring's header
xpen ptop VSS top VDD sg13_lv_pmos w=14.4u l=0.13u ng=4 ad=2.448p as=3.06p pd=15.76u ps=21.3u
xpin OUT IN ptop ptop sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u
xnin OUT IN nbot VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
xnen nbot VDD bot VSS sg13_lv_nmos w=5.4u l=0.13u ng=2 ad=0.918p as=1.836p pd=6.08u ps=12.16u
xfoot bot VBN VSS VSS sg13_lv_nmos w=7.74u l=0.3u ng=9 ad=1.3158p as=1.462p pd=10.6u ps=11.9u $ the ring's footer
xnclr OUT CLR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unstarved, so only the rising output is half a stage late
xnload VSS OUT VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u $ with the gate it drives, about half a phase
xpload VDD OUT VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
cw_top top VSS 0.5f
cw_ptop ptop VSS 0.5f
cw_nbot nbot VSS 0.5f
cw_bot bot VSS 0.5f
cw_out OUT VSS 1f
.ends tdc_half

* two inverters tapered by about three, the end of every start and stop chain
.subckt tdc_taper VDD VSS IN OUT
xn1 mid IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp1 mid IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn2 OUT mid VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives an input of both output gates
xp2 OUT mid VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
cw_mid mid VSS 1f
cw_out OUT VSS 2f
.ends tdc_taper

.subckt tdc_gate VDD VSS TP TN WIN TEST_Q IRING VBP EN EN_B SIGN

* first crossing, or WIN in test mode
xnanya any_b TP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the start transmission gate and inverter
xnanyb any_b TN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnanyw any_b WIN any_w VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair at twice the width
xnanyt any_w TEST_Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* two pmos stacks with swapped order, so either input first leaves the same charge on any_b
xpanyw any_t WIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpanyt any_t TEST_Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpanya1 any_m1 TP any_t VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpanya2 any_b TN any_m1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpanyb1 any_m2 TN any_t VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpanyb2 any_b TP any_m2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* second crossing
* two nand stacks with swapped order, so the last input to arrive sees the same stack from either side
xpbotha both_b TP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ standard gate sizes
xpbothb both_b TN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbotha1 both_b TP both_m1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbotha2 both_m1 TN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbothb1 both_b TN both_m2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbothb2 both_m2 TP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* half-stage delays
* each is half a ring stage, a starved inverter with the ring's header and footer on the ring's own bias
* lines and about half a phase of load, so the extension follows the ring at every corner; WIN clears
* its copy at once, so the window's stop is low from the start of the window
xnwinb win_b WIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong, so the window's stop is late by little more than the nand
xpwinb win_b WIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpwina win_t win_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ the nand that TP and TN pass, one input held high
xnwina win_t win_b win_m VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnwinh win_m VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhalfboth VDD VSS IRING VBP both_b both_b both tdc_half
xhalfwin VDD VSS IRING VBP win_t WIN win_late_b tdc_half
xnwclr win_late_b WIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ with the copy's own, releases the stop before the start arrives in test mode

* stop at the later of both and the end of the window; the start passes a transmission gate in its
* place
xnstopa stop_b both VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half the series pmos, so the stop is not slower than the start
xnstopb stop_b win_late_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpstopa stop_m win_late_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ in test mode WIN clears the stop ahead of the start
xpstopb stop_b both stop_m VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xngo go_b VDD any_b VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about the stop gate's delay
xpgo go_b VSS any_b VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* start and stop levels
* Start and stop travel as levels through chains of their own and meet only in the output gates, so a
* pulse much shorter than a chain's delay is still passed whole. Each level is made in both polarities,
* with an always-on transmission gate in place of the first inverter of one of them.
xntgsx sx0 VDD go_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay matched to xnss0
xptgsx sx0 VSS go_b VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtapersx VDD VSS sx0 notyet tdc_taper
xnss0 ss0 go_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpss0 ss0 go_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtaperss VDD VSS ss0 started tdc_taper
xntgr ry0 VDD stop_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay matched to xnrs0
xptgr ry0 VSS stop_b VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtaperry VDD VSS ry0 running tdc_taper
xnrs0 rs0 stop_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprs0 rs0 stop_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtaperrs VDD VSS rs0 stopped tdc_taper

* output gates
* EN is a nor of notyet and stopped and EN_B a nand of started and running, so neither output lags
* the other by an inverter
xpenr en_m stopped VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u $ drives the ring enables, about 80 fF
xpenn EN notyet en_m VDD sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.08p as=5.44p pd=26.04u ps=34.72u $ switches last at the start, so it sits at the output
xnenn EN notyet VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xnenr EN stopped VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xnbr enb_m running VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xnbs EN_B started enb_m VSS sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u $ switches last at the start, so it sits at the output
xpbs EN_B started VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xpbr EN_B running VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u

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
cw_any_w any_w VSS 0.5f
cw_any_t any_t VSS 0.5f
cw_any_m1 any_m1 VSS 0.5f
cw_any_m2 any_m2 VSS 0.5f
cw_both_b both_b VSS 1f
cw_both_m1 both_m1 VSS 1f
cw_both_m2 both_m2 VSS 1f
cw_both both VSS 1f
cw_win_b win_b VSS 0.5f
cw_win_t win_t VSS 1f
cw_win_m win_m VSS 1f
cw_win_late_b win_late_b VSS 1f
cw_go_b go_b VSS 1f
cw_stop_b stop_b VSS 1f
cw_stop_m stop_m VSS 0.5f
cw_sx0 sx0 VSS 0.5f
cw_ss0 ss0 VSS 0.5f
cw_ry0 ry0 VSS 0.5f
cw_rs0 rs0 VSS 0.5f
cw_en_m en_m VSS 1f
cw_enb_m enb_m VSS 1f
cw_m_tp m_tp VSS 1f
cw_m_tn m_tn VSS 1f
cw_f_tn f_tn VSS 1f
cw_sign SIGN VSS 2f
cw_mtp_mid mtp_mid VSS 0.5f
cw_mtn_mid mtn_mid VSS 0.5f
cw_f_tp f_tp VSS 1f
cw_sign_b sign_b VSS 1f
cw_f_tp_b f_tp_b VSS 1f
.ends

.subckt gro VDD VSS EN EN_B RING_RST IRING PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11

* starve bias
* the ring speeds up with vdd at a fixed starve current, so the rppd share is
* subtracted from the pmos line instead of added to it
xndiode IRING IRING VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6 V at 10 uA, same l as the nmos starve devices
xnmirror vbp IRING VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ 7 uA into the pmos line
xpsense vr vr VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the rppd current, about 3.5 uA
xrsupply vr VSS VSS rppd w=0.5u l=33u b=9 $ 170 kohm
xpsub vbp vr VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ takes the rppd share off the pmos line
xpdiode vbp vbp VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ pmos starve line, about 3.5 uA

* stage 0
xps0 sp0 vbp VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ shared header, 22x the line for a 100 ps stage
xpe0 ep0 EN_B sp0 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ wide, so the header stays in saturation
xne0 en0 EN sn0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, so the footer stays in saturation
xns0 sn0 IRING VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u $ shared footer, 15x iring
xpi_ph0 PH0 PH5 ep0 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2x the nmos for equal edges
xni_ph0 PH0 PH5 en0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ strong enough not to limit the starve current
xpi_ph6 PH6 PH11 ep0 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph6 PH6 PH11 en0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpt0 xp0 vbp VDD VDD sg13_lv_pmos w=0.2u l=0.3u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ latch current about a tenth of the header
xnt0 xn0 IRING VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ latch current about a tenth of the footer
xph0 xp0 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ full tail while stopped, so the pair holds the phase against charge sharing
xnh0 xn0 EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as xph0
xpx_ph0 PH0 PH6 xp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the tail sets the strength
xnx_ph0 PH0 PH6 xn0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the tail sets the strength
xpx_ph6 PH6 PH0 xp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph6 PH6 PH0 xn0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnr_ph0 PH0 RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ beats the latch while EN is low
xnr_ph6 PH6 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, matches the drain load of xnr_ph0

* stage 1
xps1 sp1 vbp VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpe1 ep1 EN_B sp1 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xne1 en1 EN sn1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xns1 sn1 IRING VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpi_ph1 PH1 PH6 ep1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph1 PH1 PH6 en1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpi_ph7 PH7 PH0 ep1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph7 PH7 PH0 en1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpt1 xp1 vbp VDD VDD sg13_lv_pmos w=0.2u l=0.3u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xnt1 xn1 IRING VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xph1 xp1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnh1 xn1 EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpx_ph1 PH1 PH7 xp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph1 PH1 PH7 xn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpx_ph7 PH7 PH1 xp1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph7 PH7 PH1 xn1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnr_ph1 PH1 RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnr_ph7 PH7 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 2
xps2 sp2 vbp VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpe2 ep2 EN_B sp2 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xne2 en2 EN sn2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xns2 sn2 IRING VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpi_ph2 PH2 PH7 ep2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph2 PH2 PH7 en2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpi_ph8 PH8 PH1 ep2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph8 PH8 PH1 en2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpt2 xp2 vbp VDD VDD sg13_lv_pmos w=0.2u l=0.3u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xnt2 xn2 IRING VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xph2 xp2 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnh2 xn2 EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpx_ph2 PH2 PH8 xp2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph2 PH2 PH8 xn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpx_ph8 PH8 PH2 xp2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph8 PH8 PH2 xn2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnr_ph2 PH2 RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnr_ph8 PH8 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 3
xps3 sp3 vbp VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpe3 ep3 EN_B sp3 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xne3 en3 EN sn3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xns3 sn3 IRING VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpi_ph3 PH3 PH8 ep3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph3 PH3 PH8 en3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpi_ph9 PH9 PH2 ep3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph9 PH9 PH2 en3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpt3 xp3 vbp VDD VDD sg13_lv_pmos w=0.2u l=0.3u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xnt3 xn3 IRING VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xph3 xp3 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnh3 xn3 EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpx_ph3 PH3 PH9 xp3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph3 PH3 PH9 xn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpx_ph9 PH9 PH3 xp3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph9 PH9 PH3 xn3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnr_ph3 PH3 RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnr_ph9 PH9 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 4
xps4 sp4 vbp VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpe4 ep4 EN_B sp4 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xne4 en4 EN sn4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xns4 sn4 IRING VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpi_ph4 PH4 PH9 ep4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph4 PH4 PH9 en4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpi_ph10 PH10 PH3 ep4 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph10 PH10 PH3 en4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpt4 xp4 vbp VDD VDD sg13_lv_pmos w=0.2u l=0.3u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xnt4 xn4 IRING VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xph4 xp4 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnh4 xn4 EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpx_ph4 PH4 PH10 xp4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph4 PH4 PH10 xn4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpx_ph10 PH10 PH4 xp4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph10 PH10 PH4 xn4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnr_ph4 PH4 RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnr_ph10 PH10 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 5
xps5 sp5 vbp VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpe5 ep5 EN_B sp5 VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xne5 en5 EN sn5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xns5 sn5 IRING VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
xpi_ph5 PH5 PH10 ep5 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph5 PH5 PH10 en5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpi_ph11 PH11 PH4 ep5 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xni_ph11 PH11 PH4 en5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpt5 xp5 vbp VDD VDD sg13_lv_pmos w=0.2u l=0.3u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xnt5 xn5 IRING VSS VSS sg13_lv_nmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xph5 xp5 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnh5 xn5 EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpx_ph5 PH5 PH11 xp5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph5 PH5 PH11 xn5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpx_ph11 PH11 PH5 xp5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnx_ph11 PH11 PH5 xn5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnr_ph5 PH5 RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnr_ph11 PH11 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* dummy loads
* PH0 and PH3 also drive a sg13g2_buf_1, so every other phase gets the same gate load
xnd_ph1 VSS PH1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u $ gate load of a sg13g2_buf_1 input
xpd_ph1 VDD PH1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ gate load of a sg13g2_buf_1 input
xnd_ph2 VSS PH2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph2 VDD PH2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph4 VSS PH4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph4 VDD PH4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph5 VSS PH5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph5 VDD PH5 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph6 VSS PH6 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph6 VDD PH6 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph7 VSS PH7 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph7 VDD PH7 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph8 VSS PH8 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph8 VDD PH8 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph9 VSS PH9 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph9 VDD PH9 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph10 VSS PH10 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph10 VDD PH10 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xnd_ph11 VSS PH11 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd_ph11 VDD PH11 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* wire loads
cw_ph0 PH0 VSS 2.0f
cw_ph1 PH1 VSS 2.0f
cw_ph2 PH2 VSS 2.0f
cw_ph3 PH3 VSS 2.0f
cw_ph4 PH4 VSS 2.0f
cw_ph5 PH5 VSS 2.0f
cw_ph6 PH6 VSS 2.0f
cw_ph7 PH7 VSS 2.0f
cw_ph8 PH8 VSS 2.0f
cw_ph9 PH9 VSS 2.0f
cw_ph10 PH10 VSS 2.0f
cw_ph11 PH11 VSS 2.0f
cw_iring IRING VSS 5f
cw_vbp vbp VSS 3f
cw_en EN VSS 10f
cw_en_b EN_B VSS 10f
cw_vr vr VSS 2f
cw_sp0 sp0 VSS 1f
cw_ep0 ep0 VSS 1f
cw_en0 en0 VSS 1f
cw_sn0 sn0 VSS 1f
cw_xp0 xp0 VSS 0.5f
cw_xn0 xn0 VSS 0.5f
cw_sp1 sp1 VSS 1f
cw_ep1 ep1 VSS 1f
cw_en1 en1 VSS 1f
cw_sn1 sn1 VSS 1f
cw_xp1 xp1 VSS 0.5f
cw_xn1 xn1 VSS 0.5f
cw_sp2 sp2 VSS 1f
cw_ep2 ep2 VSS 1f
cw_en2 en2 VSS 1f
cw_sn2 sn2 VSS 1f
cw_xp2 xp2 VSS 0.5f
cw_xn2 xn2 VSS 0.5f
cw_sp3 sp3 VSS 1f
cw_ep3 ep3 VSS 1f
cw_en3 en3 VSS 1f
cw_sn3 sn3 VSS 1f
cw_xp3 xp3 VSS 0.5f
cw_xn3 xn3 VSS 0.5f
cw_sp4 sp4 VSS 1f
cw_ep4 ep4 VSS 1f
cw_en4 en4 VSS 1f
cw_sn4 sn4 VSS 1f
cw_xp4 xp4 VSS 0.5f
cw_xn4 xn4 VSS 0.5f
cw_sp5 sp5 VSS 1f
cw_ep5 ep5 VSS 1f
cw_en5 en5 VSS 1f
cw_sn5 sn5 VSS 1f
cw_xp5 xp5 VSS 0.5f
cw_xn5 xn5 VSS 0.5f
.ends

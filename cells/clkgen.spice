* clkgen: switch phases, window, latch strobe, capture and ring reset from CLK

.subckt clkgen_inv A Y VDD VSS wn=0.3u wp=0.75u l=0.13u
* pmos 2.5 times the nmos puts the threshold near vdd/2, so rise and fall delays match
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkgen_inv

* inverters that delay one edge only, through one long device
.subckt clkgen_slow_rise A Y VDD VSS l=1u
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp Y A VDD VDD sg13_lv_pmos w=0.3u l={l} ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends clkgen_slow_rise

.subckt clkgen_slow_fall A Y VDD VSS l=1u
xn Y A VSS VSS sg13_lv_nmos w=0.3u l={l} ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ad=0.255p as=0.255p pd=2.18u ps=2.18u
.ends clkgen_slow_fall

.subckt clkgen_nor2 A B Y VDD VSS wn=0.3u wp=1.5u
* series pmos twice the inverter's for about the same pull-up
xna Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb Y B mid VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
cw_mid mid VSS 0.3f
.ends clkgen_nor2

.subckt clkgen_nand2 A B Y VDD VSS wn=0.6u wp=0.75u
xna Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
cw_mid mid VSS 0.3f
.ends clkgen_nand2

* test flag flop, rising edge, reset low
* Every node is driven while RST_N is low, so the flop has one state at the operating point. The
* reset devices overpower the long-gate keepers instead of sitting in stacks, whose middle nodes
* would be left between two off devices.
.subckt clkgen_flop D CLK RST_N Q VDD VSS
xckb CLK ckb VDD VSS clkgen_inv
xck ckb ck VDD VSS clkgen_inv
xrst RST_N rst VDD VSS clkgen_inv

* master, open while CLK is low
xtg1n m ckb D VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtg1p m ck D VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm m mb VDD VSS clkgen_inv
xmkeep mb mf VDD VSS clkgen_inv wn=0.3u wp=0.3u l=0.5u $ keeper, weak so that data and reset overpower it
xtg2n m ck mf VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtg2p m ckb mf VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmrst m rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ overpowers the keeper pmos through xtg2

* slave, open while CLK is high
xtg3n s ck mb VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtg3p s ckb mb VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xs s Q VDD VSS clkgen_inv wn=0.6u wp=1.5u $ drives TEST_Q, the ramp gate, tdc_gate and a kit buffer
xskeep Q sf VDD VSS clkgen_inv wn=0.3u wp=0.3u l=0.5u $ keeper, as xmkeep
xtg4n s ckb sf VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtg4p s ck sf VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsrst s RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ beats the keeper's nmos through xtg4

* wire loads
cw_m m VSS 0.3f
cw_mb mb VSS 0.3f
cw_s s VSS 0.3f
.ends clkgen_flop

.subckt clkgen VDD VSS CLK TEST RST_N PHR PHI PHI_B PHH_B RMP RMP_B WIN LAT DONE RING_RST TEST_Q

* clk input, threshold near vdd/2 so that both edges keep the 50 ns high time
xin0 CLK clkb VDD VSS clkgen_inv wn=0.5u wp=1.25u $ small load on the 100 ohm clock source
xin1 clkb c0 VDD VSS clkgen_inv wn=0.5u wp=1.25u $ drives the chain

* edge chain; the window and both taps see the same edge for either clk edge, because
* each chain node pairs with a node of the same driver and load and opposite edge
xe1 c0 n1 VDD VSS clkgen_inv wp=1u l=0.4u $ long gates for about 150 ps a stage
xe2 n1 e1 VDD VSS clkgen_inv wp=1u l=0.4u
xe3 e1 n2 VDD VSS clkgen_inv wp=1u l=0.4u
xe4 n2 e2 VDD VSS clkgen_inv wp=1u l=0.4u
xtap1 e1 t1 VDD VSS clkgen_inv
xtap2 n2 t2 VDD VSS clkgen_inv

* end-of-conversion chain, delays the falling clk edge only and passes the rising one in
* a gate delay a step; the polarity alternates, so the long device alternates too
xs1 t2 r1 VDD VSS clkgen_slow_rise l=1u $ lat 0.5 ns after win
xs2 r1 f1 VDD VSS clkgen_slow_fall l=4u $ done
xs3 f1 r2 VDD VSS clkgen_slow_rise l=0.8u $ sources off, plates and reset closed
xs4 r2 f2 VDD VSS clkgen_slow_fall l=1u $ input switch closed
xs5 f2 r3 VDD VSS clkgen_slow_rise l=1u $ ring reset

* reset switch closed from 54 ns to 0.3 ns
xphr t1 r2 phrb VDD VSS clkgen_nand2
xphr1 phrb PHR VDD VSS clkgen_inv wn=1u wp=2.5u $ two small reset switches and the wire

* input switch closed from 54.5 ns to 0.5 ns, after the bottom plate leaves vdd
xphi t2 f2 phi0 VDD VSS clkgen_nor2
xphi1 phi0 phi1 VDD VSS clkgen_inv wn=1u wp=2.5u $ fans out to both switch drivers
xphi2 phi1 PHI VDD VSS clkgen_inv wn=3u wp=7.5u $ 140 fF of input switch gates, edge about 100 ps
xphib1 phi1 phi2 VDD VSS clkgen_inv wn=1u wp=2.5u $ same delay as xphi1
xphib2 phi2 PHI_B VDD VSS clkgen_inv wn=4u wp=10u $ 280 fF of pmos switch gates

* bottom plate to vdd from 0.7 ns to 54 ns
xphh1 r2 phh1 VDD VSS clkgen_inv wn=0.6u wp=1.5u $ taper to the plate driver
xphh2 phh1 PHH_B VDD VSS clkgen_inv wn=2u wp=5u $ two 8 um plate switches

* ramp on with the plate, never in test mode
xrmp TEST_Q r2 rmp0 VDD VSS clkgen_nor2 $ TEST_Q is low at rest, next to VDD
xrmp1 rmp0 rmp1 VDD VSS clkgen_inv
xrmp2 rmp1 RMP VDD VSS clkgen_inv wn=0.6u wp=1.5u $ steering gates only
xrmp3 rmp0 RMP_B VDD VSS clkgen_inv wn=0.6u wp=1.5u $ as xrmp2

* window, both edges from the end of the edge chain
xwin1 e2 win1 VDD VSS clkgen_inv wp=1u l=0.4u $ same load on e2 as on n1
xwin2 win1 WIN VDD VSS clkgen_inv wn=1.1u wp=1.5u $ tdc_gate inputs

* latch strobe and capture
* LAT falls again before RING_RST rises, so the latches are precharged and cleared while the clock is
* low and every latch node has a defined state at the operating point
xlatr2 r2 r2n VDD VSS clkgen_inv
xlat1 r2n r1 lat1 VDD VSS clkgen_nand2 $ r1 is high at rest, next to VSS
xlat2 lat1 LAT VDD VSS clkgen_inv wn=1u wp=2.5u $ six latch tails
xdone f1 DONE VDD VSS clkgen_inv wn=0.6u wp=1.5u $ one kit buffer

* ring reset from 55 ns to 0.3 ns
xrst t1 r3 rst0 VDD VSS clkgen_nand2
xrst1 rst0 RING_RST VDD VSS clkgen_inv wn=1u wp=2.5u $ twelve ring reset gates and a buffer

* test flag of the window that this edge opens
xtest TEST CLK RST_N TEST_Q VDD VSS clkgen_flop

* wire loads
cw_clkb clkb VSS 1f
cw_c0 c0 VSS 1f
cw_n1 n1 VSS 1f
cw_e1 e1 VSS 1f
cw_n2 n2 VSS 1f
cw_e2 e2 VSS 1f
cw_t1 t1 VSS 2f
cw_t2 t2 VSS 2f
cw_r1 r1 VSS 2f
cw_f1 f1 VSS 2f
cw_r2 r2 VSS 2f
cw_f2 f2 VSS 2f
cw_r3 r3 VSS 2f
cw_phrb phrb VSS 1f
cw_phi0 phi0 VSS 1f
cw_phi1 phi1 VSS 1f
cw_phi2 phi2 VSS 1f
cw_phh1 phh1 VSS 2f
cw_rmp0 rmp0 VSS 1f
cw_rmp1 rmp1 VSS 1f
cw_rst0 rst0 VSS 1f
cw_win1 win1 VSS 1f
cw_lat1 lat1 VSS 1f
cw_r2n r2n VSS 1f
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
.ends clkgen

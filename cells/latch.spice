.subckt latch VDD VSS INP INN LAT RST Q QB

* input pair and tail
xtail tail LAT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 4x the pair, so the pair sets the gain
xinp sidep INP tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, under 1 fF on each ring phase
xinn siden INN tail VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to xinp

* regeneration
xnoutn outn outp sidep VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wider than the pair for fast regeneration
xnoutp outp outn siden VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to xnoutn
xpoutn outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regenerates the high side
xpoutp outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to xpoutn

* precharge while LAT is low
xpreoutn outn LAT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, 1 ns of reset is ample
xpreoutp outp LAT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum
xpresidep sidep LAT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clears the memory of the last decision
xpresiden siden LAT VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum

* inverters between the regeneration nodes and the sr latch: each regeneration node sees the same
* gate load whatever the latch holds, so the last decision does not tip the next one
xninvn outn_b outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, about 1 fF on outn
xpinvn outn_b outn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ rises once outn has fallen
xninvp outp_b outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ equal to xninvn
xpinvp outp_b outp VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ equal to xpinvn

* nor sr latch: a falling outn sets Q, a falling outp clears it
xnq1 Q outp_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one buf_1
xnq2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same
xpq1 pq QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pair, twice the nmos width to offset the stack
xpq2 Q outp_b pq VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same
xnqb1 QB outn_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror of the q side
xnqb2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same
xpqb1 pqb Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same
xpqb2 QB outn_b pqb VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same

* reset
* Q is cleared while the ring is reset and LAT is low, so the latch never rests in a state
* that the circuit does not set
xnrst Q RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats the stacked xpq1 and xpq2, which hold a high Q

* wire loads
cw_tail tail VSS 1f
cw_sidep sidep VSS 1f
cw_siden siden VSS 1f
cw_outp outp VSS 1.5f
cw_outn outn VSS 1.5f
cw_q Q VSS 2f
cw_qb QB VSS 2f
cw_outn_b outn_b VSS 1f
cw_outp_b outp_b VSS 1f
cw_pq pq VSS 0.5f
cw_pqb pqb VSS 0.5f
.ends

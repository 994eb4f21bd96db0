.subckt vtc_side VDD VSS VIN PHR PHI PHI_B PHH_B RMP_B RMP_LATE IREF VCAS VDUMG OUT

* sampling
xrst vx PHR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, keeps vx under 1 fF of junction to vss
xtgn bot PHI VIN VSS sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u $ with xtgp, track tau 0.93 ns at mid-scale at ss_cold
xtgp bot PHI_B VIN VDD sg13_lv_pmos w=60u l=0.13u ng=20 ad=11.4p as=12.3p pd=67.6u ps=74.2u $ twice the nmos, both are near threshold at 0.6 V and 1.08 V
xhold bot PHH_B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ about 300 ohm, 2 mV drop at the ramp current
xcs1 vx bot cap_cmim w=9.075u l=9.075u $ 125 fF
xcs2 vx bot cap_cmim w=9.075u l=9.075u $ 125 fF
xcs3 vx bot cap_cmim w=9.075u l=9.075u $ 125 fF
xcs4 vx bot cap_cmim w=9.075u l=9.075u $ 125 fF

* ramp source
xsrc src IREF VDD VDD sg13_lv_pmos w=20.02u l=2.35u ng=7 ad=4.233p as=4.233p pd=25.84u ps=25.84u $ seven units, 47 um2, gm/id about 11 at 7 uA
xcas drain VCAS src VDD sg13_lv_pmos w=10.01u l=0.5u ng=7 ad=2.116p as=2.116p pd=14.4u ps=14.4u $ weak inversion, needs 0.1 V, close to triode near the trip at ff_hot
xswx vx gx drain VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrow to keep gate charge off vx, drops under 0.1 V
xswd dummy gd drain VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xswx
xfol VSS VDUMG dummy dummy sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ own well, vsg about 0.5 V at 7 uA without body effect

* starve line
* Each detector has its own line because a shared one was kicked by the early side's first stage.
xstarvefeed nstarvefeed IREF VDD VDD sg13_lv_pmos w=5.72u l=4.7u ng=2 ad=1.087p as=1.945p pd=6.48u ps=12.8u $ one unit of current on four units of area, the trip moves 1 mV with 1% of starve current
xstarvecas starve VCAS nstarvefeed VDD sg13_lv_pmos w=1.43u l=0.5u ng=1 ad=0.4862p as=0.4862p pd=3.54u ps=3.54u
xstarvediode starve starve VSS VSS sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gm/id about 7 on 12 um2, because at 1u/4u this pair set 4 mV of offset

* detector
xdet det vx VDD VDD sg13_lv_pmos w=2.8u l=0.7u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u $ trip 0.32 V below vdd at 1 uA, so vx at -fs starts 90 mV under it at ss_cold, and 1.6 mV of vt mismatch
xload det starve VSS VSS sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 uA starve, as xstarvediode
* The jump of vx at the ramp start kicks det above VDD, and an early crossing had no time to
* recover from it. det is held at VDD until vx has settled.
xclamp det RMP_LATE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, its gate edge lands on det
xinvp rise det VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong pull-up raises the threshold, the edge starts sooner
xinvn rise det VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only resets the edge

* output buffer
* The edge leaves the detector about 1 ns long. Two more inverters make it sharp, because the next
* stage's input kick on a slow edge stalled the late side's detector by up to 90 ps.
xbufp1 fall rise VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbufn1 fall rise VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbufp2 OUT fall VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xbufn2 OUT fall VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* steering
xnorp1 nor OUT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ OUT is low at rest, so the stack node is driven
xnorp2 gd RMP_B nor VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorn1 gd RMP_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorn2 gd OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsteerp gx gd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsteern gx gd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends

.subckt vtc VDD VSS VINP VINN IREF PHR PHI PHI_B PHH_B RMP RMP_B TP TN IRING

* reference master
* The master is a plain diode on purpose. A master cascoded by vcas closed a loop through nbias and
* vcas back to IREF, which peaked near 130 MHz.
xmaster IREF IREF VDD VDD sg13_lv_pmos w=13.55u l=2.35u ng=5 ad=2.981p as=2.981p pd=18.34u ps=18.34u $ five units of 1 uA, 5% narrow because it sees 0.4 V more vds than the cascoded mirrors

* nmos line
xfeed nbias IREF VDD VDD sg13_lv_pmos w=5.72u l=2.35u ng=2 ad=1.087p as=1.945p pd=6.48u ps=12.8u $ two units, 2 uA; long l keeps the error from its larger vds small
xnbias nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, keeps the sinks saturated at 0.1 V

* cascode line
xcasbias vcas vcas VDD VDD sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ vsg 0.6 V at 1 uA puts about 0.14 V across the unit devices
xcassink vcas nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half of xnbias, 1 uA

* dummy follower gate line
xdumbias vdumg vdumg VDD VDD sg13_lv_pmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ strong inversion, vsg about 0.93 V at 1 uA puts the dummy nodes about 0.1 V under the trip
xdumsink vdumg nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 uA

* ring bias leg
xring nring IREF VDD VDD sg13_lv_pmos w=28.6u l=2.35u ng=10 ad=5.434p as=6.292p pd=32.4u ps=38.72u $ ten units, 10 uA
xringcas IRING vcas nring VDD sg13_lv_pmos w=14.3u l=0.5u ng=10 ad=2.717p as=3.146p pd=18.1u ps=21.56u $ cascode, saturated down to an IRING pin at 0.8 V

* bias decoupling
xdecref IREF VDD cap_cmim w=18u l=18u $ 490 fF, with the gate area about 1 pF
xdeccas vcas VDD cap_cmim w=26u l=26u $ 1 pF
xdecdum vdumg VDD cap_cmim w=13u l=13u $ 250 fF
xdecn nbias VSS cap_cmim w=13u l=13u $ 250 fF

* detector release
xdelp1 rmp_mid RMP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long l, about 300 ps for the two stages
xdeln1 rmp_mid RMP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelp2 rmp_late rmp_mid VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdeln2 rmp_late rmp_mid VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* dummy ring of the sampling array
* Both plates of every dummy unit sit on VSS, so the dummies load nothing.
xdummy VSS VSS cap_cmim w=9.075u l=9.075u m=16 $ sixteen units around the eight of the two sides

* sides
xsidep VDD VSS VINP PHR PHI PHI_B PHH_B RMP_B rmp_late IREF vcas vdumg TP vtc_side
xsiden VDD VSS VINN PHR PHI PHI_B PHH_B RMP_B rmp_late IREF vcas vdumg TN vtc_side

.ends

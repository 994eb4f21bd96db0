.subckt vtc VDD VSS VINP VINN IREF PHR PHI PHI_B PHH_B RMP RMP_B TP TN IRING

* reference master
xmaster nmaster IREF VDD VDD sg13_lv_pmos w=14.3u l=2.35u ng=5 ad=3.146p as=3.146p pd=19.36u ps=19.36u $ five 2.86u/2.35u units of 1 uA, the unit of every mirror below
xmastercas IREF vcas nmaster VDD sg13_lv_pmos w=7.15u l=0.5u ng=5 ad=1.573p as=1.573p pd=10.78u ps=10.78u $ 5/7 of the ramp cascode, so the master sees the sources' vds

* cascode line
xcasbias vcas vcas VDD VDD sg13_lv_pmos w=1u l=3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ vsg 0.6 V at 1 uA puts about 0.14 V across the unit devices
xcassink vcas nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ half of xnbias, 1 uA

* nmos line
* no cascode on this feed: vcas comes from nbias, and a feed cascoded by vcas would make a loop with a stable zero-current state at power-up
xfeed nbias IREF VDD VDD sg13_lv_pmos w=5.72u l=2.35u ng=2 ad=1.087p as=1.945p pd=6.48u ps=12.8u $ two units, 2 uA; long l keeps the error from its larger vds small
xnbias nbias nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, keeps the sinks saturated at 0.1 V

* dummy follower gate line
xdumbias vdumg vdumg VDD VDD sg13_lv_pmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ strong inversion, vsg about 0.93 V at 1 uA puts the dummy nodes 0.07 V under the trip
xdumsink vdumg nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 uA

* detector starve lines
* Each detector has its own line because a shared one was kicked by the early side's first stage and moved the late side's trip by 2 LSB.
xstarvefeedp nstarvefeedp IREF VDD VDD sg13_lv_pmos w=2.86u l=2.35u ng=1 ad=0.9724p as=0.9724p pd=6.4u ps=6.4u $ one unit, 1 uA
xstarvecasp starvep vcas nstarvefeedp VDD sg13_lv_pmos w=1.43u l=0.5u ng=1 ad=0.4862p as=0.4862p pd=3.54u ps=3.54u $ cascode
xstarvediodep starvep starvep VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong inversion (gm/id about 10) for matching, small gate area so the line recovers in 8 ns
xstarvefeedn nstarvefeedn IREF VDD VDD sg13_lv_pmos w=2.86u l=2.35u ng=1 ad=0.9724p as=0.9724p pd=6.4u ps=6.4u $ one unit, 1 uA
xstarvecasn starven vcas nstarvefeedn VDD sg13_lv_pmos w=1.43u l=0.5u ng=1 ad=0.4862p as=0.4862p pd=3.54u ps=3.54u $ cascode
xstarvedioden starven starven VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xstarvediodep

* ring bias leg
xring nring IREF VDD VDD sg13_lv_pmos w=28.6u l=2.35u ng=10 ad=5.434p as=6.292p pd=32.4u ps=38.72u $ ten units, 10 uA
xringcas IRING vcas nring VDD sg13_lv_pmos w=14.3u l=0.5u ng=10 ad=2.717p as=3.146p pd=18.1u ps=21.56u $ cascode, saturated down to an IRING pin at 0.8 V

* bias decoupling
xdecref IREF VDD cap_cmim w=18u l=18u $ 490 fF, with the gate area about 1 pF
xdeccas vcas VDD cap_cmim w=26u l=26u $ 1 pF, damps a 130 MHz peak of the vcas line with the cascode gates
xdecdum vdumg VDD cap_cmim w=13u l=13u $ 250 fF
xdecn nbias VSS cap_cmim w=13u l=13u $ 250 fF
* the starve lines are decoupled by the 4 um2 gates of their diode and load only

* sampling p
xrstp vxp PHR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, keeps vx under 1 fF of junction to vss
xtgnp botp PHI VINP VSS sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u $ with xtgpp, track tau 0.93 ns at mid-scale at ss_cold
xtgpp botp PHI_B VINP VDD sg13_lv_pmos w=60u l=0.13u ng=20 ad=11.4p as=12.3p pd=67.6u ps=74.2u $ twice the nmos, both are near threshold at 0.6 V and 1.08 V
xholdp botp PHH_B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ about 300 ohm, 2 mV drop at the ramp current
xcsp1 vxp botp cap_cmim w=9.075u l=9.075u $ 125 fF
xcsp2 vxp botp cap_cmim w=9.075u l=9.075u $ 125 fF
xcsp3 vxp botp cap_cmim w=9.075u l=9.075u $ 125 fF
xcsp4 vxp botp cap_cmim w=9.075u l=9.075u $ 125 fF

* ramp source p
xsrcp srcp IREF VDD VDD sg13_lv_pmos w=20.02u l=2.35u ng=7 ad=4.233p as=4.233p pd=25.84u ps=25.84u $ seven units, 47 um2, gm/id about 11 at 7 uA
xcasp outp vcas srcp VDD sg13_lv_pmos w=10.01u l=0.5u ng=7 ad=2.116p as=2.116p pd=14.4u ps=14.4u $ weak inversion, needs 0.1 V, fits under the 0.28 V trip at ff_hot
xswxp vxp gxp outp VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrow to keep gate charge off vx, drops under 0.1 V
xswdp dummyp gdp outp VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xswxp
xfolp VSS vdumg dummyp dummyp sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ own well, vsg about 0.5 V at 7 uA without body effect

* detector p
xdetp detp vxp VDD VDD sg13_lv_pmos w=1.4u l=0.7u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ trip 0.37 V below vdd at 1 uA; 1 um2 balances offset against gate charge on vx
xloadp detp starvep VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 uA starve
xinvpp TP detp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong pull-up raises the threshold, TP rises sooner
xinvnp TP detp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only resets TP

* steering p
xnorpp1 norp RMP_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorpp2 gdp TP norp VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnornp1 gdp RMP_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnornp2 gdp TP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsteerpp gxp gdp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsteernp gxp gdp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sampling n
xrstn vxn PHR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xrstp
xtgnn botn PHI VINN VSS sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u $ as xtgnp
xtgpn botn PHI_B VINN VDD sg13_lv_pmos w=60u l=0.13u ng=20 ad=11.4p as=12.3p pd=67.6u ps=74.2u $ as xtgpp
xholdn botn PHH_B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ as xholdp
xcsn1 vxn botn cap_cmim w=9.075u l=9.075u $ 125 fF
xcsn2 vxn botn cap_cmim w=9.075u l=9.075u $ 125 fF
xcsn3 vxn botn cap_cmim w=9.075u l=9.075u $ 125 fF
xcsn4 vxn botn cap_cmim w=9.075u l=9.075u $ 125 fF

* ramp source n
xsrcn srcn IREF VDD VDD sg13_lv_pmos w=20.02u l=2.35u ng=7 ad=4.233p as=4.233p pd=25.84u ps=25.84u $ as xsrcp
xcasn outn vcas srcn VDD sg13_lv_pmos w=10.01u l=0.5u ng=7 ad=2.116p as=2.116p pd=14.4u ps=14.4u $ as xcasp
xswxn vxn gxn outn VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xswxp
xswdn dummyn gdn outn VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xswxp
xfoln VSS vdumg dummyn dummyn sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xfolp

* detector n
xdetn detn vxn VDD VDD sg13_lv_pmos w=1.4u l=0.7u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ as xdetp
xloadn detn starven VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xloadp
xinvpn TN detn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xinvpp
xinvnn TN detn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as xinvnp

* steering n
xnorpn1 norn RMP_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorpn2 gdn TN norn VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnornn1 gdn RMP_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnornn2 gdn TN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsteerpn gxn gdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsteernn gxn gdn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
cw_vxp vxp VSS 2f
cw_vxn vxn VSS 2f
cw_botp botp VSS 3f
cw_botn botn VSS 3f
cw_outp outp VSS 1f
cw_outn outn VSS 1f
cw_dummyp dummyp VSS 1f
cw_dummyn dummyn VSS 1f
cw_detp detp VSS 1f
cw_detn detn VSS 1f
cw_tp TP VSS 2f
cw_tn TN VSS 2f
cw_gxp gxp VSS 1f
cw_gxn gxn VSS 1f
cw_gdp gdp VSS 1f
cw_gdn gdn VSS 1f
cw_iref IREF VSS 5f
cw_vcas vcas VSS 5f
cw_vdumg vdumg VSS 3f
cw_nbias nbias VSS 3f
cw_starvep starvep VSS 2f
cw_starven starven VSS 2f
cw_iring IRING VSS 5f
cw_nmaster nmaster VSS 2f
cw_nstarvefeedp nstarvefeedp VSS 1f
cw_nstarvefeedn nstarvefeedn VSS 1f
cw_nring nring VSS 2f
cw_srcp srcp VSS 2f
cw_norp norp VSS 0.5f
cw_srcn srcn VSS 2f
cw_norn norn VSS 0.5f
.ends

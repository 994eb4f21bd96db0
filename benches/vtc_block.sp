vtc block bench

.include cells/vtc.spice
.include benches/vtc_fixture.spice

* +fs, then -fs from 5 ns after the first clk edge
.param level_high=0.725 level_low=0.475
vinp inps 0 pwl(0 {level_high} 15n {level_high} 15.1n {level_low})
vinn inns 0 pwl(0 {level_low} 15n {level_low} 15.1n {level_high})

* tdc_gate input and gro bias pin stand-ins
ctp tp 0 10f
ctn tn 0 10f
vring iring ringd 0
xringload ringd ringd 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

.control
save v(vdd) v(rmp) v(tp) v(tn) v(xdut.xsidep.vx) v(xdut.xsiden.vx) i(vdd) i(vring)
tran 20p 180n
let supply = v(vdd)[0]
let half = 0.5*supply

meas tran t_ramp when v(rmp)=half rise=1
meas tran t_tp when v(tp)=half rise=1
meas tran t_tn when v(tn)=half rise=1
meas tran t_tp2 when v(tp)=half rise=2
meas tran t_tn2 when v(tn)=half rise=2
meas tran vxp_trip find v(xdut.xsidep.vx) when v(tp)=half rise=1
meas tran vxn_trip find v(xdut.xsiden.vx) when v(tn)=half rise=1
meas tran tp_max max v(tp) from=10n to=110n
meas tran tp_min min v(tp) from=10n to=110n
meas tran tn_max max v(tn) from=10n to=110n
meas tran tn_min min v(tn) from=10n to=110n
meas tran i_supply avg i(vdd) from=10n to=110n
meas tran i_ring avg i(vring) from=10n to=110n

* input-referred slope from the 250 mV step of each side between the two conversions
let dt_p = t_tp - t_tp2 + 100n
let dt_n = t_tn2 - t_tn - 100n
let slope_mv_ns = 250/(0.5*(dt_p + dt_n)*1e9)
let trip_below_vdd_v = supply - 0.5*(vxp_trip + vxn_trip)
let t_cross_p_ns = (t_tp - t_ramp)*1e9
let t_cross_n_ns = (t_tn - t_ramp)*1e9
let tp_swing_v = tp_max - tp_min
let tn_swing_v = tn_max - tn_min
let iring_ua = i_ring*1e6
let idd_ua = -i_supply*1e6

echo "slope_mv_ns = $&slope_mv_ns"
echo "trip_below_vdd_v = $&trip_below_vdd_v"
echo "t_cross_p_ns = $&t_cross_p_ns"
echo "t_cross_n_ns = $&t_cross_n_ns"
echo "tp_swing_v = $&tp_swing_v"
echo "tn_swing_v = $&tn_swing_v"
echo "iring_ua = $&iring_ua"
echo "idd_ua = $&idd_ua"
.endc

.end

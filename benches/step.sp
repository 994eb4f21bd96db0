step bench: -FS and +FS conversions, twice, with a VDD step in the second +FS one

.include cells/adc_channel.spice
.include benches/channel_fixture.spice

.param vcm=0.6 fs=0.25

* supply step, placed on vdd by the control block once the first +FS conversion has shown its
* crossing; a step down is run with --at vdd_step=-0.02
.param vdd_step=0.02
.csparam vdd_step={vdd_step}

* -FS at conversions 1 and 3, +FS at 2 and 4
vinp inps 0 pwl(0 {vcm} 105n {vcm} 106n {vcm-fs/2} 205n {vcm-fs/2} 206n {vcm+fs/2}
+ 305n {vcm+fs/2} 306n {vcm-fs/2} 405n {vcm-fs/2} 406n {vcm+fs/2})
vinn inns 0 pwl(0 {vcm} 105n {vcm} 106n {vcm+fs/2} 205n {vcm+fs/2} 206n {vcm-fs/2}
+ 305n {vcm-fs/2} 306n {vcm+fs/2} 405n {vcm+fs/2} 406n {vcm-fs/2})

vtest tests 0 0
rtest tests test 100

xdut vdd 0 inp inn iref clk rst_n test dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_channel

.tran 0.1n 630n

.control
save clk vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.xfront.tp xdut.xfront.tn xdut.xfront.ph0

* up to the end of the reference +FS conversion
stop when time > 480n
run
let v0 = v(vdd)[0]
let v1 = v0 + vdd_step
let half = 0.5*v0
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_p when v(xdut.xfront.tp)=$&half rise=3
meas tran t_n when v(xdut.xfront.tn)=$&half rise=3
let t_first = min(t_p, t_n) - t_clk

* the step in 100 ps, 2 ns after the same crossing two conversions later
let t_ref = t_clk + t_first + 2n
let t_step = t_ref + 200n
let t_top = t_step + 100p
alter @vdd[pwl] = [ 0 $&v0 $&t_step $&v0 $&t_top $&v1 ]
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* ring period over the 5 cycles after the step, and over the same cycles of the reference;
* 5 cycles still end before the second crossing at ss_cold, where the period is longest
meas tran period_ref trig v(xdut.xfront.ph0) val=$&half rise=1 td=$&t_ref targ v(xdut.xfront.ph0) val=$&half rise=6 td=$&t_ref
meas tran period_step trig v(xdut.xfront.ph0) val=$&half rise=1 td=$&t_step targ v(xdut.xfront.ph0) val=$&half rise=6 td=$&t_step
meas tran v_after find v(vdd) at=610n
let step_mv = (v_after - v0)*1e3
let first_crossing_ns = t_first*1e9
let ring_period_ns = period_ref/5*1e9
let ring_period_change_pct = 100*(period_step - period_ref)/period_ref
echo "step_mv = $&step_mv"
echo "first_crossing_ns = $&first_crossing_ns"
echo "ring_period_ns = $&ring_period_ns"
echo "ring_period_change_pct = $&ring_period_change_pct"
.endc
.end

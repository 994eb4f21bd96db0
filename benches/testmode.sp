testmode bench: whole channel with TEST high, three windows judged

.include cells/adc_channel.spice
.include benches/channel_fixture.spice

vinp inps 0 0.6
vinn inns 0 0.6

vtest tests 0 {vdd}
rtest tests test 100


xdut vdd 0 inp inn iref clk rst_n test dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_channel

.control
save clk vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.xfront.ph0 xdut.xfront.en xdut.xfront.iring xdut.xfront.vbp
* 10 ps step limit, because the window count at ss_cold moves with coarser steps
tran 10p 530n
set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* ring period as the mean over the whole cycles inside each judged window, with the period over
* the first and the last five of them, so that a drift of the ring across the window shows
let half = 0.5*v(vdd)[0]
let k = 2
let widest = 0
let narrowest = 1
let drift_worst = 0
while k <= 4
  meas tran t_clk when v(clk)=$&half rise=$&k
  meas tran t_clk_fall when v(clk)=$&half fall=$&k
  meas tran t_en_rise when v(xdut.xfront.en)=$&half rise=$&k
  meas tran t_en_fall when v(xdut.xfront.en)=$&half fall=$&k
  let t_start = t_en_rise
  meas tran first_rise when v(xdut.xfront.ph0)=$&half rise=1 td=$&t_start
  meas tran fifth_rise when v(xdut.xfront.ph0)=$&half rise=6 td=$&t_start
  let period_start = (fifth_rise - first_rise)/5
  let cycles = floor((t_en_fall - first_rise)/period_start) - 3
  let last = cycles + 1
  let end_first = cycles - 4
  meas tran last_rise when v(xdut.xfront.ph0)=$&half rise=$&last td=$&t_start
  meas tran end_rise when v(xdut.xfront.ph0)=$&half rise=$&end_first td=$&t_start
  let ring_period = (last_rise - first_rise)/cycles
  let period_end = (last_rise - end_rise)/5
  let drift_pct = (period_end - period_start)/period_start*100
  echo $&ring_period >> periods.txt
  if abs(drift_pct) gt abs(drift_worst)
    let drift_worst = drift_pct
  end
  let extra = (t_en_fall - t_en_rise) - (t_clk_fall - t_clk)
  if extra gt widest
    let widest = extra
  end
  if extra lt narrowest
    let narrowest = extra
  end
  let k = k + 1
end
let en_extra_max_ps = widest*1e12
let en_extra_min_ps = narrowest*1e12
let ring_period_ns = ring_period*1e9
let period_start_ns = period_start*1e9
let period_end_ns = period_end*1e9
let half_stage_ps = ring_period/24*1e12
let en_width_ns = (t_en_fall - t_en_rise)*1e9
echo "en_extra_max_ps = $&en_extra_max_ps"
echo "en_extra_min_ps = $&en_extra_min_ps"
echo "half_stage_ps = $&half_stage_ps"
echo "ring_period_ns = $&ring_period_ns"
echo "period_start_ns = $&period_start_ns"
echo "period_end_ns = $&period_end_ns"
echo "period_drift_pct = $&drift_worst"
echo "en_width_ns = $&en_width_ns"

* bias lines before the last window and at both ends of it
let idle_from = t_clk - 2n
let start_to = first_rise + 5n
let end_from = last_rise - 5n
meas tran iring_idle avg v(xdut.xfront.iring) from=$&idle_from to=$&t_clk
meas tran iring_start avg v(xdut.xfront.iring) from=$&first_rise to=$&start_to
meas tran iring_end avg v(xdut.xfront.iring) from=$&end_from to=$&last_rise
meas tran vbp_idle avg v(xdut.xfront.vbp) from=$&idle_from to=$&t_clk
meas tran vbp_start avg v(xdut.xfront.vbp) from=$&first_rise to=$&start_to
meas tran vbp_end avg v(xdut.xfront.vbp) from=$&end_from to=$&last_rise
let iring_start_mv = (iring_start - iring_idle)*1e3
let iring_end_mv = (iring_end - iring_idle)*1e3
let vbp_start_mv = (vbp_start - vbp_idle)*1e3
let vbp_end_mv = (vbp_end - vbp_idle)*1e3
echo "iring_start_mv = $&iring_start_mv"
echo "iring_end_mv = $&iring_end_mv"
echo "vbp_start_mv = $&vbp_start_mv"
echo "vbp_end_mv = $&vbp_end_mv"
.endc
.end

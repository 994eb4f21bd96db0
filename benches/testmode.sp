testmode bench: whole channel with TEST high, three windows judged

.include cells/adc_channel.spice
.include benches/channel_fixture.spice

vinp inps 0 0.6
vinn inns 0 0.6

vtest tests 0 {vdd}
rtest tests test 100

* with TEST high the operating point found no solution at ff_hot with the channel's 1 Gohm shunt;
* a 10 Gohm shunt with gmin stepping from the start converges at every corner
.option rshunt=1e10 noopiter

xdut vdd 0 inp inn iref clk rst_n test dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_channel

.control
save clk vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.xfront.ph0 xdut.xfront.en
tran 0.1n 530n
set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* ring period over 18 cycles and enable width in each judged window; 18 cycles fit in the
* window at ss_cold, where the period is longest
let half = 0.5*v(vdd)[0]
let k = 2
let widest = 0
let narrowest = 1
while k <= 4
  meas tran t_clk when v(clk)=$&half rise=$&k
  meas tran t_clk_fall when v(clk)=$&half fall=$&k
  let t_start = t_clk + 3n
  meas tran period trig v(xdut.xfront.ph0) val=$&half rise=1 td=$&t_start targ v(xdut.xfront.ph0) val=$&half rise=19 td=$&t_start
  let ring_period = period/18
  echo $&ring_period >> periods.txt
  meas tran t_en_rise when v(xdut.xfront.en)=$&half rise=$&k
  meas tran t_en_fall when v(xdut.xfront.en)=$&half fall=$&k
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
let half_stage_ps = ring_period/24*1e12
let en_width_ns = (t_en_fall - t_en_rise)*1e9
echo "en_extra_max_ps = $&en_extra_max_ps"
echo "en_extra_min_ps = $&en_extra_min_ps"
echo "half_stage_ps = $&half_stage_ps"
echo "ring_period_ns = $&ring_period_ns"
echo "en_width_ns = $&en_width_ns"
.endc
.end

convert bench: whole channel, back-to-back conversions after reset

.include cells/adc_channel.spice
.include benches/channel_fixture.spice

* differential levels of the judged conversions, volts
.param vcm=0.6
.param l0=0 l1=-0.25 l2=-0.125 l3=-0.0039 l4=0.0039 l5=0.125 l6=0.25

* each level is set 5 ns after the edge before its own, while the input switches are open
vinp inps 0 pwl(0 {vcm+l0/2} 105n {vcm+l0/2} 106n {vcm+l1/2} 205n {vcm+l1/2} 206n {vcm+l2/2}
+ 305n {vcm+l2/2} 306n {vcm+l3/2} 405n {vcm+l3/2} 406n {vcm+l4/2} 505n {vcm+l4/2} 506n {vcm+l5/2}
+ 605n {vcm+l5/2} 606n {vcm+l6/2})
vinn inns 0 pwl(0 {vcm-l0/2} 105n {vcm-l0/2} 106n {vcm-l1/2} 205n {vcm-l1/2} 206n {vcm-l2/2}
+ 305n {vcm-l2/2} 306n {vcm-l3/2} 405n {vcm-l3/2} 406n {vcm-l4/2} 505n {vcm-l4/2} 506n {vcm-l5/2}
+ 605n {vcm-l5/2} 606n {vcm-l6/2})

vtest tests 0 0
rtest tests test 100

xdut vdd 0 inp inn iref clk rst_n test dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_channel

.control
save clk vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.xfront.tp xdut.xfront.tn
tran 0.1n 830n
set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* crossing times from each rising edge of clk, judged conversions only
let half = 0.5*v(vdd)[0]
let earliest = 1
let latest = 0
let k = 2
while k <= 7
  meas tran t_clk when v(clk)=$&half rise=$&k
  meas tran t_p when v(xdut.xfront.tp)=$&half rise=$&k
  meas tran t_n when v(xdut.xfront.tn)=$&half rise=$&k
  let first = min(t_p, t_n) - t_clk
  let last = max(t_p, t_n) - t_clk
  if first lt earliest
    let earliest = first
  end
  if last gt latest
    let latest = last
  end
  let k = k + 1
end
let earliest_crossing_ns = earliest*1e9
let latest_crossing_ns = latest*1e9
echo "earliest_crossing_ns = $&earliest_crossing_ns"
echo "latest_crossing_ns = $&latest_crossing_ns"
.endc
.end

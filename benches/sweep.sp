sweep bench: 17-level differential sweep over the full range

.include cells/adc_channel.spice
.include benches/channel_fixture.spice

.param vcm=0.6 step=0.03125

* level i (from 0) is set 5 ns after the edge before its own conversion
vinp inps 0 pwl(0 {vcm} 105n {vcm} 106n {vcm+(-0.25+0*step)/2} 205n {vcm+(-0.25+0*step)/2}
+ 206n {vcm+(-0.25+1*step)/2} 305n {vcm+(-0.25+1*step)/2} 306n {vcm+(-0.25+2*step)/2} 405n {vcm+(-0.25+2*step)/2}
+ 406n {vcm+(-0.25+3*step)/2} 505n {vcm+(-0.25+3*step)/2} 506n {vcm+(-0.25+4*step)/2} 605n {vcm+(-0.25+4*step)/2}
+ 606n {vcm+(-0.25+5*step)/2} 705n {vcm+(-0.25+5*step)/2} 706n {vcm+(-0.25+6*step)/2} 805n {vcm+(-0.25+6*step)/2}
+ 806n {vcm+(-0.25+7*step)/2} 905n {vcm+(-0.25+7*step)/2} 906n {vcm+(-0.25+8*step)/2} 1005n {vcm+(-0.25+8*step)/2}
+ 1006n {vcm+(-0.25+9*step)/2} 1105n {vcm+(-0.25+9*step)/2} 1106n {vcm+(-0.25+10*step)/2} 1205n {vcm+(-0.25+10*step)/2}
+ 1206n {vcm+(-0.25+11*step)/2} 1305n {vcm+(-0.25+11*step)/2} 1306n {vcm+(-0.25+12*step)/2} 1405n {vcm+(-0.25+12*step)/2}
+ 1406n {vcm+(-0.25+13*step)/2} 1505n {vcm+(-0.25+13*step)/2} 1506n {vcm+(-0.25+14*step)/2} 1605n {vcm+(-0.25+14*step)/2}
+ 1606n {vcm+(-0.25+15*step)/2} 1705n {vcm+(-0.25+15*step)/2} 1706n {vcm+(-0.25+16*step)/2})
vinn inns 0 pwl(0 {vcm} 105n {vcm} 106n {vcm-(-0.25+0*step)/2} 205n {vcm-(-0.25+0*step)/2}
+ 206n {vcm-(-0.25+1*step)/2} 305n {vcm-(-0.25+1*step)/2} 306n {vcm-(-0.25+2*step)/2} 405n {vcm-(-0.25+2*step)/2}
+ 406n {vcm-(-0.25+3*step)/2} 505n {vcm-(-0.25+3*step)/2} 506n {vcm-(-0.25+4*step)/2} 605n {vcm-(-0.25+4*step)/2}
+ 606n {vcm-(-0.25+5*step)/2} 705n {vcm-(-0.25+5*step)/2} 706n {vcm-(-0.25+6*step)/2} 805n {vcm-(-0.25+6*step)/2}
+ 806n {vcm-(-0.25+7*step)/2} 905n {vcm-(-0.25+7*step)/2} 906n {vcm-(-0.25+8*step)/2} 1005n {vcm-(-0.25+8*step)/2}
+ 1006n {vcm-(-0.25+9*step)/2} 1105n {vcm-(-0.25+9*step)/2} 1106n {vcm-(-0.25+10*step)/2} 1205n {vcm-(-0.25+10*step)/2}
+ 1206n {vcm-(-0.25+11*step)/2} 1305n {vcm-(-0.25+11*step)/2} 1306n {vcm-(-0.25+12*step)/2} 1405n {vcm-(-0.25+12*step)/2}
+ 1406n {vcm-(-0.25+13*step)/2} 1505n {vcm-(-0.25+13*step)/2} 1506n {vcm-(-0.25+14*step)/2} 1605n {vcm-(-0.25+14*step)/2}
+ 1606n {vcm-(-0.25+15*step)/2} 1705n {vcm-(-0.25+15*step)/2} 1706n {vcm-(-0.25+16*step)/2})

vtest tests 0 0
rtest tests test 100

xdut vdd 0 inp inn iref clk rst_n test dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_channel

.control
save clk vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.xfront.tp xdut.xfront.tn xdut.xfront.ph0
tran 0.1n 1930n
set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* crossing-time difference of each judged conversion, unrounded
let half = 0.5*v(vdd)[0]
let k = 2
while k lt 19
  meas tran t_p when v(xdut.xfront.tp)=$&half rise=$&k
  meas tran t_n when v(xdut.xfront.tn)=$&half rise=$&k
  let difference = t_p - t_n
  echo $&difference >> crossings.txt
  let k = k + 1
end

* ring period of the last (+FS) conversion over 10 cycles, from 2 ns after its first crossing
let t_start = min(t_p, t_n) + 2n
meas tran ring_ten trig v(xdut.xfront.ph0) val=$&half rise=1 td=$&t_start targ v(xdut.xfront.ph0) val=$&half rise=11 td=$&t_start
let ring_period = ring_ten/10
echo $&ring_period >> periods.txt
.endc
.end

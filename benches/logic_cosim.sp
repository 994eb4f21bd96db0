adc_logic co-simulation with ideal phases

.include cells/adc_logic_cosim.spice

vvdd vdd 0 {vdd}

* control, as clkgen times them
* RST_N falls after t=0, because the co-simulated flops miss a reset that is low from the start
vclk clk 0 pulse(0 {vdd} 0 100p 100p 49.9n 100n)
vrst_n rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 20n 0 20.1n {vdd})
vdone done 0 pulse(0 {vdd} 53n 100p 100p 49.9n 100n)
vring_rst ring_rst 0 pulse(0 {vdd} 55n 100p 100p 45.2n 100n)

* seven ring cycles a window at 833 MHz, stopped with PH0 and PH3 low
vph0 ph0 0 pwl(0n 0 10n 0 10.05n {vdd} 10.6n {vdd} 10.65n 0 11.2n 0 11.25n {vdd} 11.8n {vdd}
+ 11.85n 0 12.4n 0 12.45n {vdd} 13n {vdd} 13.05n 0 13.6n 0 13.65n {vdd} 14.2n {vdd}
+ 14.25n 0 14.8n 0 14.85n {vdd} 15.4n {vdd} 15.45n 0 16n 0 16.05n {vdd} 16.6n {vdd}
+ 16.65n 0 17.2n 0 17.25n {vdd} 17.8n {vdd} 17.85n 0 100n 0
+ ) r=0
vph3 ph3 0 pwl(0n 0 10.3n 0 10.35n {vdd} 10.9n {vdd} 10.95n 0 11.5n 0 11.55n {vdd} 12.1n {vdd}
+ 12.15n 0 12.7n 0 12.75n {vdd} 13.3n {vdd} 13.35n 0 13.9n 0 13.95n {vdd} 14.5n {vdd}
+ 14.55n 0 15.1n 0 15.15n {vdd} 15.7n {vdd} 15.75n 0 16.3n 0 16.35n {vdd} 16.9n {vdd}
+ 16.95n 0 17.5n 0 17.55n {vdd} 18.1n {vdd} 18.15n 0 100n 0
+ ) r=0

* latched state: position 10, 11, 0, then invalid 010101
vq0 q0 0 pwl(0 0 451.2n 0 451.3n {vdd})
vq1 q1 0 0
vq2 q2 0 pwl(0 0 451.2n 0 451.3n {vdd})
vq3 q3 0 0
vq4 q4 0 pwl(0 0 151.2n 0 151.3n {vdd} 251.2n {vdd} 251.3n 0 451.2n 0 451.3n {vdd})
vq5 q5 0 pwl(0 0 151.2n 0 151.3n {vdd} 351.2n {vdd} 351.3n 0)
vsign sign 0 pwl(0 0 110n 0 110.1n {vdd} 210n {vdd} 210.1n 0 410n 0 410.1n {vdd})
vtest_q test_q 0 pwl(0 0 300.2n 0 300.3n {vdd} 400.2n {vdd} 400.3n 0)

xlogic vdd 0 clk rst_n done ring_rst ph0 ph3 q0 q1 q2 q3 q4 q5 sign test_q
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 adc_logic_cosim

.control
tran 20p 530n

set wr_singlescale
set wr_vecnames
wrdata bus.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

* words 20 ns after each rising edge of CLK
let expected = 0 * vector(5)
let expected[1] = 594
let expected[2] = 429
let expected[3] = 84
let expected[4] = 1023
let vdd = v(vdd)[0]
let word_errors = 0
let k = 0
while k < 5
  let at = 100e-9 * (k + 1) + 20e-9
  let index = floor(length(time) * (1 - mean(time ge at)) + 0.5)
  let word = 0
  let unknown = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = v(dout$bit)[index]
    if level > 0.7 * vdd
      let word = word + weight
    end
    if level >= 0.3 * vdd and level <= 0.7 * vdd
      let unknown = 1
    end
    let weight = 2 * weight
  end
  if unknown
    let word = -1
  end
  echo "word_$&k = $&word"
  if word <> expected[k]
    let word_errors = word_errors + 1
  end
  let k = k + 1
end
echo "word_errors = $&word_errors"
.endc

.end

ring start testbench: first step after EN, and the PH0 period and high time cycle by cycle

.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

* supplies
vgro vdd_ring 0 {vdd}
vload vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vss vss 0 0
iring vdd_bias iring 10u

* ring reset released at 2 ns, EN from 3 ns to the end of the run
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_s rst 100
ven en_s 0 pwl(0 0 3n 0 3.1n {vdd})
ren en_s en 100
venb enb_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
renb enb_s enb 100
vlat lat 0 0

* ring under test with its channel loads
xring vdd_ring vss en enb rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd vss en enb iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load

.save v(p0) v(p6) v(en) v(vdd) v(vbp) v(iring)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5p 40n
meas tran vsupply find v(vdd) at=1n
let thr = vsupply/2

* a ring that stops leaves the later cycles unmeasured, and the run fails
meas tran tenable when v(en)=$&thr rise=1
meas tran tfirst when v(p0)=$&thr rise=1
let k = 1
while k < 24
  let k1 = k + 1
  meas tran tr when v(p0)=$&thr rise=$&k
  meas tran tf when v(p0)=$&thr fall=$&k
  meas tran tr2 when v(p0)=$&thr rise=$&k1
  let high = (tf - tr)*1e12
  let per = (tr2 - tr)*1e12
  echo "cycle $&k high_ps $&high period_ps $&per"
  let k = k + 1
end

* periods early and late in the run, and the first step over the stage delay of cycles 2 to 12, as
* in the centre bench
meas tran t2 when v(p0)=$&thr rise=2
meas tran t12 when v(p0)=$&thr rise=12
meas tran t20 when v(p0)=$&thr rise=20
meas tran t24 when v(p0)=$&thr rise=24
let early_period_ps = (t12 - t2)/10*1e12
let late_period_ps = (t24 - t20)/4*1e12
let start_latency_stages = (tfirst - tenable)/((t12 - t2)/120)
echo "early_period_ps = $&early_period_ps"
echo "late_period_ps = $&late_period_ps"
echo "start_latency_stages = $&start_latency_stages"
.endc
.end

ring start testbench: first step after EN, and the PH0 period and high time cycle by cycle

.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

* EN stays high to the end of the 40 ns run
.param tstop=100n
.include benches/ring_fixture.spice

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

hold sweep testbench: drift of the held phases for stops stepped over 132 ps

.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

* EN falls at tstop, stepped in the control block
.param tstop=8n
.include benches/ring_fixture.spice

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(vdd)

.control
set num_threads=1
option method=gear reltol=1e-4

* twelve stops 11 ps apart, 132 ps in all, 1.1 to 1.6 stage delays at the corners run; the drift
* is read as in gro_block, from 2 ns to 4.9 ns after the stop
let worst = 0
let over = 0
let k = 0
while k < 12
  let ts = 8n + k*11p
  alterparam tstop = $&ts
  reset
  tran 5p 13.1n
  let a = ts + 2n
  let b = ts + 4.9n
  let drift = 0
  foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11
    meas tran vearly find v($node) at=$&a
    meas tran vlate find v($node) at=$&b
    let d = abs(vlate - vearly)
    if d gt drift
      let drift = d
    end
  end
  let drift_mv = drift*1e3
  echo "stop $&k drift_mv $&drift_mv"
  if drift gt worst
    let worst = drift
  end
  if drift gt 20m
    let over = over + 1
  end
  let k = k + 1
end
let worst_drift_mv = worst*1e3
echo "worst_drift_mv = $&worst_drift_mv"
echo "stops_over_20mv = $&over"
.endc
.end

gro block testbench

.include cells/gro.spice
.include cells/latch.spice

.include benches/ring_load.spice

* supplies
vgro vdd_ring 0 {vdd}
vload vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vstep vdd_step 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd+0.02})
vdown vdd_down 0 pwl(0 {vdd} 5n {vdd} 5.1n {vdd-0.02})
vss vss 0 0
iring vdd_bias iring 10u
iring_step vdd_bias iring_step 10u
iring_down vdd_bias iring_down 10u

* ring reset, enable and latch strobe
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 31n 0 31.1n {vdd} 33n {vdd} 33.1n 0 39n 0 39.1n {vdd} 41n {vdd} 41.1n 0
+ 47n 0 47.1n {vdd} 49n {vdd} 49.1n 0)
rrst rst_s rst 100
ven en_s 0 pwl(0 0 3n 0 3.1n {vdd} 23n {vdd} 23.1n 0 34n 0 34.1n {vdd} 34.45n {vdd} 34.55n 0
+ 42n 0 42.1n {vdd} 42.85n {vdd} 42.95n 0 50n 0 50.1n {vdd} 51.15n {vdd} 51.25n 0)
ren en_s en 100
venb enb_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 23n 0 23.1n {vdd} 34n {vdd} 34.1n 0 34.45n 0 34.55n {vdd}
+ 42n {vdd} 42.1n 0 42.85n 0 42.95n {vdd} 50n {vdd} 50.1n 0 51.15n 0 51.25n {vdd})
renb enb_s enb 100
vlat lat_s 0 pwl(0 0 28n 0 28.1n {vdd} 30n {vdd} 30.1n 0 37n 0 37.1n {vdd} 38n {vdd} 38.1n 0
+ 45n 0 45.1n {vdd} 46n {vdd} 46.1n 0 53n 0 53.1n {vdd})
rlat lat_s lat 100

* ring under test with its channel loads
xring vdd_ring vss en enb rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd vss en enb iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load

* copies on a supply stepped up and down
xstep vdd_step vss en enb rst iring_step vbp_step s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 gro
xsload vdd_step vss en enb iring_step vbp_step lat s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 ring_load
xdown vdd_down vss en enb rst iring_down vbp_down d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 gro
xdload vdd_down vss en enb iring_down vbp_down lat d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 ring_load

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(s0)
+ v(d0) v(xload.q0) v(xload.q1) v(xload.q2) v(xload.q3) v(xload.q4) v(xload.q5) v(en) v(vdd) i(vgro) i(ven) i(venb)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5p 55n

meas tran vsupply find v(vdd) at=1n
let thr = vsupply/2

* period and stage delay
meas tran prise2 when v(p0)=$&thr rise=2
meas tran prise3 when v(p0)=$&thr rise=3
* only rises while EN is high count, and fewer than five whole cycles leave the period unmeasured
meas tran tdisable when v(en)=$&thr fall=1
meas tran plast when v(p0)=$&thr rise=last from=0 to=$&tdisable
let period_cycles = floor((plast - prise2)/(prise3 - prise2) + 0.5)
let period_ns = (plast - prise2)/period_cycles*1e9
if period_cycles ge 5
  echo "period_ns = $&period_ns"
end
let rises = vector(12)
let k = 0
foreach node p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11
  let k = k + 1
  meas tran tphase when v($node)=$&thr rise=1 td=$&prise2
  let rises[k] = tphase - prise2
end
let spacing = vector(12)
let k = 0
repeat 11
  let spacing[k] = rises[k+1] - rises[k]
  let k = k + 1
end
let spacing[11] = prise3 - prise2 - rises[11]
let stage_delay_ps = period_ns*1e3/12
let stage_delay_min_ps = vecmin(spacing)*1e12
let stage_delay_max_ps = vecmax(spacing)*1e12
echo "stage_delay_ps = $&stage_delay_ps"
echo "stage_delay_min_ps = $&stage_delay_min_ps"
echo "stage_delay_max_ps = $&stage_delay_max_ps"

* start latency
meas tran tenable when v(en)=$&thr rise=1
meas tran tfirst when v(p0)=$&thr rise=1
let start_latency_ps = (tfirst - tenable)*1e12
echo "start_latency_ps = $&start_latency_ps"

* supply current while running
meas tran iring_avg avg i(vgro) from=5n to=22n
let run_current_ua = -iring_avg*1e6
let run_power_uw = run_current_ua*vsupply
meas tran ihold_avg avg i(vgro) from=25n to=30n
let hold_current_ua = -ihold_avg*1e6
echo "run_current_ua = $&run_current_ua"
echo "run_power_uw = $&run_power_uw"
echo "hold_current_ua = $&hold_current_ua"

* enable input capacitance from the charge of its edge
meas tran qen integ i(ven) from=2.9n to=4n
meas tran qenb integ i(venb) from=2.9n to=4n
let en_cap_ff = abs(qen)/vsupply*1e15
let en_b_cap_ff = abs(qenb)/vsupply*1e15
echo "en_cap_ff = $&en_cap_ff"
echo "en_b_cap_ff = $&en_b_cap_ff"

* phase held after EN falls
let drift = vector(12)
let k = 0
foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11
  meas tran vearly find v($node) at=25n
  meas tran vlate find v($node) at=27.9n
  let drift[k] = abs(vlate - vearly)
  let k = k + 1
end
let hold_drift_mv = vecmax(drift)*1e3
echo "hold_drift_mv = $&hold_drift_mv"

* captured words at four stops, Q[5:0] read as a binary number
let weights = vector(6)
let k = 0
repeat 6
  let weights[k] = 2^k
  let k = k + 1
end
foreach stop 29.5n 37.9n 45.9n 54.9n
  let word = 0
  let k = 0
  foreach node xload.q0 xload.q1 xload.q2 xload.q3 xload.q4 xload.q5
    meas tran vq find v($node) at=$stop
    if vq gt thr
      let word = word + weights[k]
    end
    let k = k + 1
  end
  echo "q_word_at_$stop = $&word"
end

* period change after the supply step
meas tran tstep_first when v(p0)=$&thr rise=1 td=5.1n
let cycles = floor((23n - 5.1n - 0.5*period_ns*1e-9)/(period_ns*1e-9))
meas tran tref_last when v(p0)=$&thr rise=$&cycles td=5.1n
meas tran sstep_first when v(s0)=$&thr rise=1 td=5.1n
meas tran sstep_last when v(s0)=$&thr rise=$&cycles td=5.1n
let pref = (tref_last - tstep_first)
let pstep = (sstep_last - sstep_first)
let step_period_change_pct = abs(pstep - pref)/pref*100
echo "step_period_change_pct = $&step_period_change_pct"
meas tran dstep_first when v(d0)=$&thr rise=1 td=5.1n
meas tran dstep_last when v(d0)=$&thr rise=$&cycles td=5.1n
let pdown = (dstep_last - dstep_first)
let step_down_period_change_pct = abs(pdown - pref)/pref*100
echo "step_down_period_change_pct = $&step_down_period_change_pct"
.endc
.end

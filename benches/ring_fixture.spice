* fixture of the ring benches: supplies, reset released at 2 ns, EN from 3 ns to tstop, the ring
* with its channel loads; the deck sets tstop before it includes this file
vgro vdd_ring 0 {vdd}
vload vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vss vss 0 0
iring vdd_bias iring 10u
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_s rst 100
ven en_s 0 pwl(0 0 3n 0 3.1n {vdd} {tstop} {vdd} {tstop+0.1n} 0)
ren en_s en 100
venb enb_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 {tstop} 0 {tstop+0.1n} {vdd})
renb enb_s enb 100
vlat lat 0 0
xring vdd_ring vss en enb rst iring vbp p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 gro
xload vdd vss en enb iring vbp lat p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 ring_load

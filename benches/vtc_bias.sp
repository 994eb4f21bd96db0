vtc bias lines

.include cells/vtc.spice
.include benches/vtc_fixture.spice

* zero input, both crossings late
vinp inps 0 dc 0.6
vinn inns 0 dc 0.6

ctp tp 0 10f
ctn tn 0 10f
xringload iring iring 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

.control
save v(vdd) v(iref) v(xdut.vcas) v(xdut.nbias) v(rmp)

* response of the bias lines to a current at the IREF pin, sources steered to the dummy nodes
ac dec 40 1e3 1e10
let ziref = mag(v(iref))
let zvcas = mag(v(xdut.vcas))
let znbias = mag(v(xdut.nbias))
let iref_peaking = vecmax(ziref)/ziref[0]
let vcas_peaking = vecmax(zvcas)/zvcas[0]
let nbias_peaking = vecmax(znbias)/znbias[0]
set iref_peaking = "$&iref_peaking"
set vcas_peaking = "$&vcas_peaking"
set nbias_peaking = "$&nbias_peaking"

* deviation after the ramp start, against the level just before it
* The bands are 0.1% of ramp current: 50 uV on IREF at gm/id 20, 2 mV on vcas through the sources' vds.
tran 20p 45n
let supply = v(vdd)[0]
let half = 0.5*supply
set half = "$&half"
meas tran t_ramp when v(rmp)=$half rise=1
meas tran iref0 find v(iref) at=10n
meas tran vcas0 find v(xdut.vcas) at=10n
let after = time gt t_ramp
* The window stops 12 ns after the ramp start, because later on the sources approach the trip and
* their cascodes compress, which moves the lines for another reason.
let before_cross = time lt (t_ramp + 12n)
let window = after*before_cross
let diref = abs(v(iref) - iref0)*window
let dvcas = abs(v(xdut.vcas) - vcas0)*window
let iref_kick_uv = vecmax(diref)*1e6
let vcas_kick_uv = vecmax(dvcas)*1e6
let iref_late = (diref gt 50u)*abs(time - t_ramp)
let vcas_late = (dvcas gt 2m)*abs(time - t_ramp)
let iref_settle_ns = vecmax(iref_late)*1e9
let vcas_settle_ns = vecmax(vcas_late)*1e9

echo "iref_peaking = $iref_peaking"
echo "vcas_peaking = $vcas_peaking"
echo "nbias_peaking = $nbias_peaking"
echo "iref_kick_uv = $&iref_kick_uv"
echo "vcas_kick_uv = $&vcas_kick_uv"
echo "iref_settle_ns = $&iref_settle_ns"
echo "vcas_settle_ns = $&vcas_settle_ns"
.endc

.end

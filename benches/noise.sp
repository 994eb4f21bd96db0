noise bench

.include cells/vtc.spice

vdd vdd 0 {vdd}
iref iref 0 5u

vphr phr 0 0
vphi phi 0 0
vphib phi_b 0 0
vphhb phh_b 0 0
vrmp rmp 0 0
vrmpb rmp_b 0 0
vinps inps 0 dc 0.6 ac 1
rinp inps vinp 500
vinns inns 0 dc 0.6 ac 1
rinn inns vinn 500

xdut vdd 0 vinp vinn iref phr phi phi_b phh_b rmp rmp_b tp tn iring vtc

ctp tp 0 10f
ctn tn 0 10f
xringload iring iring 0 0 sg13_lv_nmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* probes that hold vx: open while sampling, current sense for the sources, short for the detectors
vholdp holdp 0 dc 0.6 ac 1
rsensep holdp xdut.xsidep.vx 1e15 noisy=0
vholdn holdn 0 dc 0.6 ac 1
rsensen holdn xdut.xsiden.vx 1e15 noisy=0

* replica of one side's sampling capacitor at this corner
vcref cref 0 dc 0 ac 1
xcref1 cref 0 cap_cmim w=9.075u l=9.075u
xcref2 cref 0 cap_cmim w=9.075u l=9.075u
xcref3 cref 0 cap_cmim w=9.075u l=9.075u
xcref4 cref 0 cap_cmim w=9.075u l=9.075u

.control
* Every share is an estimate from .noise of the held circuit, because ngspice has no periodic noise analysis.
* The noise totals are rms volts, the spectra volts per root hertz.
op
let supply = v(vdd)
set supply = "$&supply"
let hold = supply - 0.6
set hold = "$&hold"
let lo = supply - 0.5
set lo = "$&lo"
let hi = supply - 0.2
set hi = "$&hi"
let half = 0.5*supply
set half = "$&half"
set window = 30n
set rsense = 100

ac lin 1 1e6 1e6
let c = abs(imag(i(vcref))/(2*pi*1e6))
set c_sample = "$&c"

* sampling, kT/C of both sides while tracking
alter vphr dc = $supply
alter vphi dc = $supply
alter vphhb dc = $supply
alter vrmpb dc = $supply
noise v(xdut.xsidep.bot, xdut.xsidep.vx) vinps dec 10 1e3 1e11
set sampling_p = "$&onoise_total"
noise v(xdut.xsiden.bot, xdut.xsiden.vx) vinns dec 10 1e3 1e11
set sampling_n = "$&onoise_total"

* ramp state with vx held at mid-ramp
alter vphr dc = 0
alter vphi dc = 0
alter vphib dc = $supply
alter vphhb dc = 0
alter vrmp dc = $supply
alter vrmpb dc = 0
alter vholdp dc = $hold
alter vholdn dc = $hold
alter rsensep = $rsense
alter rsensen = $rsense

* sources, difference of the two sense currents, weighted by the window
* Noise of the shared gate line is common to both sides and cancels in the difference, as it does in TP-TN.
noise v(xdut.xsidep.vx, xdut.xsiden.vx) vholdp dec 20 1e3 1e10
setplot previous
let f = frequency
let n = length(f)
let g = onoise_spectrum^2/($rsense^2)*(sin(pi*f*$window)/(pi*f))^2
let q2 = mean((f[1,n-1] - f[0,n-2])*(g[1,n-1] + g[0,n-2])/2)*(n-1)
set q2 = "$&q2"

* detectors at their trip, first-stage output noise over its low-frequency gain
alter rsensep = 1m
alter rsensen = 1m
dc vholdp $lo $hi 1m
meas dc trip when v(xdut.xsidep.det)=$half cross=1
set trip = "$&trip"
alter vholdp dc = $trip
alter vholdn dc = $trip
noise v(xdut.xsidep.det) vholdp dec 20 1e3 1e11
set total = "$&onoise_total"
setplot previous
let v2 = ($total*inoise_spectrum[0]/onoise_spectrum[0])^2
set det_p = "$&v2"
noise v(xdut.xsiden.det) vholdn dec 20 1e3 1e11
set total = "$&onoise_total"
setplot previous
let v2 = ($total*inoise_spectrum[0]/onoise_spectrum[0])^2
set det_n = "$&v2"

let noise_sampling_mv = sqrt($sampling_p^2 + $sampling_n^2)*1e3
let noise_sources_mv = sqrt($q2)/$c_sample*1e3
let noise_detectors_mv = sqrt($det_p + $det_n)*1e3
let noise_mv = sqrt(noise_sampling_mv^2 + noise_sources_mv^2 + noise_detectors_mv^2)
let c_sample_ff = $c_sample*1e15
echo "c_sample_ff = $&c_sample_ff"
echo "noise_sampling_mv = $&noise_sampling_mv"
echo "noise_sources_mv = $&noise_sources_mv"
echo "noise_detectors_mv = $&noise_detectors_mv"
echo "noise_mv = $&noise_mv"
.endc

.end

* tdc_gate as the load of the detectors
* A ring held in reset sinks IRING and biases the half-stage replica, as in the channel.

vwin wins 0 pulse(0 {vdd} 10.65n 100p 100p 50n 100n)
rwin wins win 100
vtestq test_q 0 0
xgate vdd 0 tp tn win test_q iring vbp en en_b sign tdc_gate
xbias vdd 0 0 vdd vdd iring vbp held0 held1 held2 held3 held4 held5 held6 held7 held8 held9 held10 held11 gro

* enable load of the ring
cen en 0 70f
cenb en_b 0 95f
csign sign 0 3f

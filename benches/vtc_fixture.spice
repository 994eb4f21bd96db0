* fixture of the vtc benches; the bench adds the input sources and the loads of TP, TN and IRING

vdd vdd 0 pwl(0 {vdd} 1 {vdd})
iref iref 0 dc 5u ac 1

* one conversion, clk rises at 10 ns
vphr phrs 0 pulse({vdd} 0 10.25n 100p 100p 53.6n 100n)
rphr phrs phr 100
vphi phis 0 pulse({vdd} 0 10.45n 100p 100p 53.7n 100n)
rphi phis phi 100
vphib phibs 0 pulse(0 {vdd} 10.45n 100p 100p 53.7n 100n)
rphib phibs phi_b 100
vphhb phhbs 0 pulse({vdd} 0 10.65n 100p 100p 53.2n 100n)
rphhb phhbs phh_b 100
vrmp rmps 0 pulse(0 {vdd} 10.65n 100p 100p 53.2n 100n)
rrmp rmps rmp 100
vrmpb rmpbs 0 pulse({vdd} 0 10.65n 100p 100p 53.2n 100n)
rrmpb rmpbs rmp_b 100

rinp inps vinp 500
rinn inns vinn 500
xdut vdd 0 vinp vinn iref phr phi phi_b phh_b rmp rmp_b tp tn iring vtc

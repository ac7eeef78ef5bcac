Vesta prescaler at 405 MHz with a sine on vdd
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 settle=12 fripple=10e6 ripple=0.025
* judge one whole ripple cycle and 20 input periods more, or 60 input periods
.param cycles={max(60, ceil(fin/fripple) + 20)}

* supplies, ripple on the IP's own
vdd vdd 0 dc {vdd} sin({vdd} {ripple/2} {fripple} {settle/fin})
vpfd vpfd 0 {vdd}
vpd pd 0 0
vfin fin 0 {fin}

* sine through 50 ohm
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(fin) v(xdut.xcore.ck) v(out) v(pfdq)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {1/fin/200}

.control
run
let ck = v(xdut.xcore.ck)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat fin ck out pfdq
.endc
.end

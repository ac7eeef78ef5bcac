Vesta prescaler minimum amplitude trial at 405 MHz
.param fin=405e6 vpp=0.3 settle=12 cycles=48

* supplies
vdd vdd 0 {vdd}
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

* Cap the step at 20 ps as the range bench does, for searches at 50 MHz.
.save v(fin) v(xdut.xcore.ck) v(out) v(pfdq) v(xdut.xcore.xrx.gn)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {min(1/fin/200, 20e-12)}

.control
set num_threads=1
run
let ck = v(xdut.xcore.ck)
set wr_singlescale
set wr_vecnames
wrdata vmin.dat fin ck out pfdq
.endc
.end

Vesta prescaler across the input range at 300 mVpp
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 settle=12 cycles=60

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

* Cap the step at 20 ps so that slow inputs still resolve the clock edge.
.save v(fin) v(xdut.xcore.ck) v(xdut.xcore.xrx.x2) v(out) v(pfdq)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {min(1/fin/200, 20e-12)}

.control
run
let ck = v(xdut.xcore.ck)
let x2 = v(xdut.xcore.xrx.x2)
set wr_singlescale
set wr_vecnames
wrdata range.dat fin ck x2 out pfdq
.endc
.end

Vesta prescaler with no input
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vpd pd 0 0

* input held at 0 V through 50 ohm
vsource source 0 0
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(xdut.q1) v(xdut.q2) v(out)
.tran 50p 400n 0 50p

.control
run
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
set wr_singlescale
set wr_vecnames
wrdata quiet.dat q1 q2 out
.endc
.end

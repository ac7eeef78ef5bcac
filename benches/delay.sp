Vesta prescaler delay and supply current at one frequency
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

* Cap the step at 20 ps as the range bench does, for runs at 50 MHz.
.save v(in) v(fin) v(xdut.xcore.ck) v(xdut.q1) v(xdut.q2) v(out) v(pfdq) i(vdd)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {min(1/fin/200, 20e-12)}

.control
set num_threads=1
run
let input = v(in)
let ck = v(xdut.xcore.ck)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata delay.dat input fin ck q1 q2 out pfdq idd
.endc
.end

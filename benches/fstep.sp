Vesta prescaler through phase-continuous frequency steps
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param vpp=0.3 settle=12
.param f1=405e6 n1=36 f2=900e6 n2=36 f3=50e6 n3=8 f4=405e6 n4=32

* segment ends in time and in input cycles
.param t1={n1/f1} t2={t1+n2/f2} t3={t2+n3/f3} t4={t3+n4/f4}
.param p1={n1} p2={p1+n2} p3={p2+n3} p4={p3+n4}

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vpd pd 0 0

* Integrate the frequency into a phase in cycles, so the sine never jumps
* at a step. The post-processing reads the input cycles from this node.
vphase phase 0 pwl(0 0 {t1} {p1} {t2} {p2} {t3} {p3} {t4} {p4})

* sine through 50 ohm
bsource source 0 v = {vpp/2} * sin(2 * pi * v(phase))
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

* Cap the step for the fastest segment.
.save v(phase) v(xdut.xcore.ck) v(xdut.q1) v(xdut.q2) v(out) v(pfdq)
.tran {1/max(max(f1,f2),max(f3,f4))/400} {t4} 0 {1/max(max(f1,f2),max(f3,f4))/200}

.control
run
let ck = v(xdut.xcore.ck)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
set wr_singlescale
set wr_vecnames
wrdata fstep.dat phase ck q1 q2 out pfdq
.endc
.end

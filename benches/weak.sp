Vesta prescaler below its minimum amplitude at 405 MHz
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 settle=12 hold=48

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vpd pd 0 0
vfin fin 0 {fin}

* amplitude in Vpp, 0 to 160 mV in steps of 40 mV, each held for hold cycles
* Each step ramps over one input cycle, so the coupling capacitor sees no
* jump in the mean.
vamp amp 0 pwl(
+ 0 0
+ {(settle+hold)/fin} 0 {(settle+hold+1)/fin} 0.04
+ {(settle+2*hold)/fin} 0.04 {(settle+2*hold+1)/fin} 0.08
+ {(settle+3*hold)/fin} 0.08 {(settle+3*hold+1)/fin} 0.12
+ {(settle+4*hold)/fin} 0.12 {(settle+4*hold+1)/fin} 0.16)

* sine through 50 ohm
bsource source 0 v = {0.5} * v(amp) * sin(2 * 3.14159265358979 * {fin} * time)
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(fin) v(amp) v(xdut.xcore.ck) v(out)
.tran {1/fin/400} {(settle+5*hold)/fin} 0 {1/fin/200}

.control
run
let ck = v(xdut.xcore.ck)
set wr_singlescale
set wr_vecnames
wrdata weak.dat fin amp ck out
.endc
.end

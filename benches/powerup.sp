Vesta prescaler power-on with the input running
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 tramp=1u cycles=400 pdhigh=0 pdhold=100n

* supply ramped from 0 V, with the PFD already powered
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpfd vpfd 0 {vdd}
vfin fin 0 {fin}

* pd follows the supply and falls pdhold after the ramp when pdhigh is 1, else stays low
vpd pd 0 pwl(0 0 {tramp} {pdhigh*vdd} {tramp+pdhold} {pdhigh*vdd} {tramp+pdhold+0.2n} 0)

* sine through 50 ohm
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(fin) v(vdd) v(pd) v(out)
.tran {1/fin/400} {tramp+cycles/fin} 0 {1/fin/200}

.control
run
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat fin supply pd out
.endc
.end

Vesta prescaler wake-up from power-down
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vfin fin 0 {fin}

* The operating point is taken with pd high, which is the state after a
* power-down of any length. pd is released at 300 ns, and again after a 20 ns
* pulse at 650 ns, so that a partly reset delay stage shows. pd rises from
* running at 1000 ns and is held for 300 ns, so that the standby current is
* also read after the edges that a running IP leaves behind.
vpd pd 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 650n 0 650.2n {vdd} 670n {vdd} 670.2n 0
+ 1000n 0 1000.2n {vdd})

* sine through 50 ohm
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(fin) v(pd) v(out) i(vdd)
.tran {1/fin/400} 1300n 0 {1/fin/200}

.control
run
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wake.dat fin pd out idd
.endc
.end

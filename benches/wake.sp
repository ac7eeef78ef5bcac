Vesta prescaler wake-up from power-down
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vfin fin 0 {fin}

* Release pd after a long power-down at 200 ns, then again after a 20 ns
* pulse at 550 ns, so that a partly reset delay stage shows. The last rise at
* 900 ns shows the output edges that a power-down from running can give.
vpd pd 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 550n 0 550.2n {vdd} 570n {vdd} 570.2n 0
+ 900n 0 900.2n {vdd})

* sine through 50 ohm
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(fin) v(pd) v(out) i(vdd)
.tran {1/fin/400} 1000n 0 {1/fin/200}

.control
run
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wake.dat fin pd out idd
.endc
.end

Vesta prescaler through fast steps of its supply
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 settle=12 cycles=60
.param drop=0.05 edge=1n down=20 up=44

* The step is 50 mV at 1.8 V, scaled to the corner's supply.
.param vlow={vdd*(1-drop/1.8)} tdown={down/fin} tup={up/fin}

* supplies, stepped down and back on the IP's own
vdd vdd 0 pwl(0 {vdd} {tdown} {vdd} {tdown+edge} {vlow} {tup} {vlow} {tup+edge} {vdd})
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

.save v(fin) v(vdd) v(xdut.xcore.ck) v(out) v(pfdq)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {1/fin/200}

.control
run
let supply = v(vdd)
let ck = v(xdut.xcore.ck)
set wr_singlescale
set wr_vecnames
wrdata vstep.dat fin supply ck out pfdq
.endc
.end

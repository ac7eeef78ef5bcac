Vesta core alone, q loaded by a second divider
.include "$ROOT/cells/vesta_core.spice"
.param fin=405e6 vpp=0.3 settle=12 cycles=60

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0
vfin fin 0 {fin}

* sine through 50 ohm
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd q vdd 0 vesta_core

* second divider as the load of q
xload q pd qload vdd 0 vesta_div2

* Cap the step at 20 ps so that slow inputs still resolve the clock edge.
.save v(fin) v(xdut.ck) v(q)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {min(1/fin/200, 20e-12)}

.control
run
let ck = v(xdut.ck)
set wr_singlescale
set wr_vecnames
wrdata core.dat fin ck q
.endc
.end

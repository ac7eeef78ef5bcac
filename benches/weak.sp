Vesta prescaler below its minimum amplitude at 405 MHz
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 settle=12 hold=12 first=0.01 step=0.005 levels=23

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vpd pd 0 0
vfin fin 0 {fin}

* amplitude in Vpp, 0 during settle, then levels steps from first, each held
* for hold input cycles
* Each step ramps over the first input cycle of its level, so the coupling
* capacitors see no jump in the mean.
bamp amp 0 v =
+ (time * {fin} < {settle}) ? 0 :
+ {first} + {step} * min(floor((time * {fin} - {settle}) / {hold}), {levels - 1})
+ - (floor((time * {fin} - {settle}) / {hold}) < 1 ? {first} : {step})
+ * max(0, 1 - (time * {fin} - {settle} - {hold} * floor((time * {fin} - {settle}) / {hold})))

* sine through 50 ohm
bsource source 0 v = {0.5} * v(amp) * sin(2 * 3.14159265358979 * {fin} * time)
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(fin) v(amp) v(xdut.xcore.ck) v(out)
.tran {1/fin/400} {(settle+levels*hold)/fin} 0 {1/fin/200}

.control
run
let ck = v(xdut.xcore.ck)
set wr_singlescale
set wr_vecnames
wrdata weak.dat fin amp ck out
.endc
.end

Vesta prescaler at 405 MHz and 300 mVpp
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 settle=12 cycles=60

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

* Repeat the chain with one supply per block to split the power. Its wire
* estimates must follow cells/vesta_core.spice and cells/vesta_prescaler.spice;
* split_error_pct shows any drift.
vrx vrx 0 {vdd}
vdiv1 vdiv1 0 {vdd}
vdiv2 vdiv2 0 {vdd}
vdrv vdrv 0 {vdd}
vsplit splitsource 0 sin(0 {vpp/2} {fin})
rsplit splitsource splitin 50
xsplitrx splitin pd splitck vrx 0 vesta_rx
xsplitdiv1 splitck pd splitq1 vdiv1 0 vesta_div2
csplitq1 splitq1 0 3f
xsplitdiv2 splitq1 pd splitq2 vdiv2 0 vesta_div2
csplitq2 splitq2 0 2f
xsplitdrv splitq2 splitout vdrv 0 vesta_outdrv
csplitout splitout 0 12f
xsplitpfd splitout splitpfdqn 0 0 vpfd vpfd splitpfdq splitpfdqn sky130_fd_sc_hd__dfxbp_1

.save v(in) v(fin) v(xdut.xcore.ck) v(xdut.q1) v(xdut.q2) v(out) v(pfdq)
.save i(vdd) i(vrx) i(vdiv1) i(vdiv2) i(vdrv)
.tran {1/fin/400} {(settle+cycles)/fin} 0 {1/fin/200}

.control
run
let input = v(in)
let ck = v(xdut.xcore.ck)
let q1 = v(xdut.q1)
let q2 = v(xdut.q2)
let idd = i(vdd)
let irx = i(vrx)
let idiv1 = i(vdiv1)
let idiv2 = i(vdiv2)
let idrv = i(vdrv)
set wr_singlescale
set wr_vecnames
wrdata main.dat input fin ck q1 q2 out pfdq idd irx idiv1 idiv2 idrv
.endc
.end

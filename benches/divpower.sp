Vesta first divider current by device at 405 MHz
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 settle=20 cycles=48

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vpd pd 0 0

* sine through 50 ohm
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.save v(xdut.xcore.ck)
.save @m.xdut.xcore.xdiv.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdiv.xm2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xdiv.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xdiv.xm4.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xdiv.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xdiv.xm6.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xdiv.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdiv.xmn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xdiv.xm7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdiv.xm8.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xdiv.xm9.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xdiv.xmip.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xdiv.xmin.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xdiv.xmkp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xdiv.xmlp2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdiv.xmkn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xdiv.xmhp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xdiv.xmhn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xdiv.xmh2.msky130_fd_pr__nfet_01v8[id]
* averaging window and threshold for the control block
.csparam start={settle/fin} stop={(settle+cycles)/fin} half={vdd/2} supply={vdd}
.tran {1/fin/400} {(settle+cycles)/fin} 0 {1/fin/200}

.control
run
let ckhigh = v(xdut.xcore.ck) gt half

* supply current of each pMOS whose source is vdd, and ground current of each such nMOS
let m1 = @m.xdut.xcore.xdiv.xm1.msky130_fd_pr__pfet_01v8[id]
let m4 = @m.xdut.xcore.xdiv.xm4.msky130_fd_pr__pfet_01v8[id]
let mp1 = @m.xdut.xcore.xdiv.xmp1.msky130_fd_pr__pfet_01v8[id]
let m7 = @m.xdut.xcore.xdiv.xm7.msky130_fd_pr__pfet_01v8[id]
let mip = @m.xdut.xcore.xdiv.xmip.msky130_fd_pr__pfet_01v8[id]
let mlp2 = @m.xdut.xcore.xdiv.xmlp2.msky130_fd_pr__pfet_01v8[id]
let mhp = @m.xdut.xcore.xdiv.xmhp.msky130_fd_pr__pfet_01v8[id]
let m3 = @m.xdut.xcore.xdiv.xm3.msky130_fd_pr__nfet_01v8[id]
let m6 = @m.xdut.xcore.xdiv.xm6.msky130_fd_pr__nfet_01v8[id]
let m9 = @m.xdut.xcore.xdiv.xm9.msky130_fd_pr__nfet_01v8[id]
let min = @m.xdut.xcore.xdiv.xmin.msky130_fd_pr__nfet_01v8[id]
let mhn = @m.xdut.xcore.xdiv.xmhn.msky130_fd_pr__nfet_01v8[id]
let mh2 = @m.xdut.xcore.xdiv.xmh2.msky130_fd_pr__nfet_01v8[id]
let mp1high = mp1 * ckhigh
meas tran m1_avg avg m1 from=$&start to=$&stop
meas tran m4_avg avg m4 from=$&start to=$&stop
meas tran mp1_avg avg mp1 from=$&start to=$&stop
meas tran mp1_high_avg avg mp1high from=$&start to=$&stop
meas tran m7_avg avg m7 from=$&start to=$&stop
meas tran mip_avg avg mip from=$&start to=$&stop
meas tran mlp2_avg avg mlp2 from=$&start to=$&stop
meas tran mhp_avg avg mhp from=$&start to=$&stop
meas tran m3_avg avg m3 from=$&start to=$&stop
meas tran m6_avg avg m6 from=$&start to=$&stop
meas tran m9_avg avg m9 from=$&start to=$&stop
meas tran min_avg avg min from=$&start to=$&stop
meas tran mhn_avg avg mhn from=$&start to=$&stop
meas tran mh2_avg avg mh2 from=$&start to=$&stop

* through current where a node is pulled both ways, the smaller of the two
let n2up = @m.xdut.xcore.xdiv.xm4.msky130_fd_pr__pfet_01v8[id] + mp1
let n2down = @m.xdut.xcore.xdiv.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xdiv.xmn1.msky130_fd_pr__nfet_01v8[id]
let n2through = (n2up lt n2down) * n2up + (n2up ge n2down) * n2down
let qup = m7 + @m.xdut.xcore.xdiv.xmkp.msky130_fd_pr__pfet_01v8[id]
let qdown = @m.xdut.xcore.xdiv.xm8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xdiv.xmkn.msky130_fd_pr__nfet_01v8[id]
let qthrough = (qup lt qdown) * qup + (qup ge qdown) * qdown
let n2pos = n2through * (n2through gt 0)
let qpos = qthrough * (qthrough gt 0)
meas tran n2_through_avg avg n2pos from=$&start to=$&stop
meas tran q_through_avg avg qpos from=$&start to=$&stop

* report in uA and uW
let m1_ua = 1e6 * m1_avg
let m4_ua = 1e6 * m4_avg
let mp1_ua = 1e6 * mp1_avg
let mp1_ck_high_ua = 1e6 * mp1_high_avg
let m7_ua = 1e6 * m7_avg
let mip_ua = 1e6 * mip_avg
let mlp2_ua = 1e6 * mlp2_avg
let mhp_ua = 1e6 * mhp_avg
let m3_ua = 1e6 * m3_avg
let m6_ua = 1e6 * m6_avg
let m9_ua = 1e6 * m9_avg
let min_ua = 1e6 * min_avg
let mhn_ua = 1e6 * mhn_avg
let mh2_ua = 1e6 * mh2_avg
let supply_uw = 1e6 * supply * (m1_avg + m4_avg + mp1_avg + m7_avg + mip_avg + mlp2_avg + mhp_avg)
let n2_through_uw = 1e6 * supply * n2_through_avg
let q_through_uw = 1e6 * supply * q_through_avg
print m1_ua m4_ua mp1_ua mp1_ck_high_ua m7_ua mip_ua mlp2_ua mhp_ua
print m3_ua m6_ua m9_ua min_ua mhn_ua mh2_ua
print supply_uw n2_through_uw q_through_uw
.endc
.end

Vesta switching node capacitance at 405 MHz
.include "$ROOT/cells/vesta_core.spice"
.include "$ROOT/cells/vesta_prescaler.spice"
.param fin=405e6 vpp=0.3 settle=12 cycles=40

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vpd pd 0 0

* sine through 50 ohm, at 0 V for the operating point
vsource source 0 sin(0 {vpp/2} {fin})
rsource source in 50
xdut in pd out vdd 0 vesta_prescaler

* PFD stand-in on its own supply
cout out 0 10f
xpfd out pfdqn 0 0 vpfd vpfd pfdq pfdqn sky130_fd_sc_hd__dfxbp_1

.csparam start={settle/fin} stop={(settle+cycles)/fin} step={1/fin/400} periods={cycles} rate={fin}

.control
set num_threads=1

* name the devices on each node
* Device names hold only on the schematic, so run this bench with --schematic.
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set x1_gates = ( xdut.xcore.xrx.xn2.$n )
set x1_drains = ( xdut.xcore.xrx.xp1a.$p xdut.xcore.xrx.xp1b.$p xdut.xcore.xrx.xp1c.$p xdut.xcore.xrx.xp1d.$p xdut.xcore.xrx.xp1e.$p xdut.xcore.xrx.xp1f.$p xdut.xcore.xrx.xp1g.$p xdut.xcore.xrx.xp1h.$p xdut.xcore.xrx.xn1a.$n xdut.xcore.xrx.xn1b.$n xdut.xcore.xrx.xn1c.$n xdut.xcore.xrx.xn1d.$n xdut.xcore.xrx.xclamp.$n )
set x1_sources = ( xdut.xcore.xrx.xtnn.$n xdut.xcore.xrx.xtnp.$p )
set gp2_gates = ( xdut.xcore.xrx.xp2a.$p xdut.xcore.xrx.xp2b.$p )
set gp2_drains = ( xdut.xcore.xrx.xtqn.$n xdut.xcore.xrx.xtqp.$p )
set x2_gates = ( xdut.xcore.xrx.xp3a.$p xdut.xcore.xrx.xp3b.$p xdut.xcore.xrx.xn3a.$n xdut.xcore.xrx.xn3b.$n )
set x2_drains = ( xdut.xcore.xrx.xp2a.$p xdut.xcore.xrx.xp2b.$p xdut.xcore.xrx.xn2.$n xdut.xcore.xrx.xlift.$p )
set ck_gates = ( xdut.xcore.xdiv.xm2.$p xdut.xcore.xdiv.xmh2.$n xdut.xcore.xdiv.xm4.$p xdut.xcore.xdiv.xm6.$n xdut.xcore.xdiv.xm8.$n )
set ck_drains = ( xdut.xcore.xrx.xp3a.$p xdut.xcore.xrx.xp3b.$p xdut.xcore.xrx.xn3a.$n xdut.xcore.xrx.xn3b.$n )
set q1_gates = ( xdut.xcore.xdiv.xm1.$p xdut.xcore.xdiv.xm3.$n xdut.xcore.xdiv.xmp1.$p xdut.xcore.xdiv.xmip.$p xdut.xcore.xdiv.xmin.$n xdut.xdiv.xm2.$p xdut.xdiv.xmh2.$n xdut.xdiv.xm4.$p xdut.xdiv.xm6.$n xdut.xdiv.xm8.$n )
set q1_drains = ( xdut.xcore.xdiv.xm7.$p xdut.xcore.xdiv.xm8.$n xdut.xcore.xdiv.xmkp.$p xdut.xcore.xdiv.xmkn.$n xdut.xcore.xdiv.xmpd.$n )
set n1_gates = ( xdut.xcore.xdiv.xm5.$n xdut.xcore.xdiv.xmhp.$p xdut.xcore.xdiv.xmhn.$n )
set n1_drains = ( xdut.xcore.xdiv.xm2.$p xdut.xcore.xdiv.xm3.$n xdut.xcore.xdiv.xmh1.$n )
set n2_gates = ( xdut.xcore.xdiv.xm7.$p xdut.xcore.xdiv.xm9.$n )
set n2_drains = ( xdut.xcore.xdiv.xm4.$p xdut.xcore.xdiv.xm5.$n xdut.xcore.xdiv.xmp1.$p xdut.xcore.xdiv.xmn1.$n )
set n3_gates = ( xdut.xcore.xdiv.xmn1.$n )
set n3_drains = ( xdut.xcore.xdiv.xm9.$n )
set n3_sources = ( xdut.xcore.xdiv.xm8.$n xdut.xcore.xdiv.xmkn.$n )

* supply branches of the receiver and pull-ups of both dividers
set reference = ( xdut.xcore.xrx.xsw3.$p xdut.xcore.xrx.xsw4.$p xdut.xcore.xrx.xsw6.$p xdut.xcore.xrx.xsupcut.$p )
set stage1 = ( xdut.xcore.xrx.xsw1a.$p xdut.xcore.xrx.xsw1b.$p xdut.xcore.xrx.xsw1c.$p xdut.xcore.xrx.xsw1d.$p xdut.xcore.xrx.xsw1e.$p xdut.xcore.xrx.xsw1f.$p xdut.xcore.xrx.xsw1g.$p xdut.xcore.xrx.xsw1h.$p )
set stage2 = ( xdut.xcore.xrx.xsw2a.$p xdut.xcore.xrx.xsw2b.$p xdut.xcore.xrx.xsw2c.$p )
set ckstage = ( xdut.xcore.xrx.xp3a.$p xdut.xcore.xrx.xp3b.$p )
set pullups1 = ( xdut.xcore.xdiv.xm1.$p xdut.xcore.xdiv.xm4.$p xdut.xcore.xdiv.xmp1.$p xdut.xcore.xdiv.xm7.$p xdut.xcore.xdiv.xmip.$p xdut.xcore.xdiv.xmlp2.$p xdut.xcore.xdiv.xmhp.$p )
set pullups2 = ( xdut.xdiv.xm1.$p xdut.xdiv.xm4.$p xdut.xdiv.xmp1.$p xdut.xdiv.xm7.$p xdut.xdiv.xmip.$p xdut.xdiv.xmlp2.$p xdut.xdiv.xmhp.$p )

* parameter suffixes
* A bracket straight after a variable would index it, so each suffix is a variable.
set cgg = "[cgg]"
set cgso = "[cgso]"
set cgdo = "[cgdo]"
set cgbo = "[cgbo]"
set capbd = "[capbd]"
set capbs = "[capbs]"
set cdd = "[cdd]"
set css = "[css]"
set id = "[id]"
set value = "[capacitance]"

* read the operating point with the input at rest
op
echo "nodecap: operating point found"
let x1_gates_rest = 0
foreach dev $x1_gates
  let x1_gates_rest = x1_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let x1_drains_rest = 0
foreach dev $x1_drains
  let x1_drains_rest = x1_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
foreach dev $x1_sources
  let x1_drains_rest = x1_drains_rest + @m.$dev$capbs + @m.$dev$cgso + @m.$dev$css
end
let gp2_rest = 0
foreach dev $gp2_gates
  let gp2_rest = gp2_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
foreach dev $gp2_drains
  let gp2_rest = gp2_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let x2_gates_rest = 0
foreach dev $x2_gates
  let x2_gates_rest = x2_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let x2_drains_rest = 0
foreach dev $x2_drains
  let x2_drains_rest = x2_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let ck_gates_rest = 0
foreach dev $ck_gates
  let ck_gates_rest = ck_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let ck_drains_rest = 0
foreach dev $ck_drains
  let ck_drains_rest = ck_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let q1_gates_rest = 0
foreach dev $q1_gates
  let q1_gates_rest = q1_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let q1_drains_rest = 0
foreach dev $q1_drains
  let q1_drains_rest = q1_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let n1_gates_rest = 0
foreach dev $n1_gates
  let n1_gates_rest = n1_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let n1_drains_rest = 0
foreach dev $n1_drains
  let n1_drains_rest = n1_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let n2_gates_rest = 0
foreach dev $n2_gates
  let n2_gates_rest = n2_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let n2_drains_rest = 0
foreach dev $n2_drains
  let n2_drains_rest = n2_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let n3_gates_rest = 0
foreach dev $n3_gates
  let n3_gates_rest = n3_gates_rest + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let n3_drains_rest = 0
foreach dev $n3_drains
  let n3_drains_rest = n3_drains_rest + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
foreach dev $n3_sources
  let n3_drains_rest = n3_drains_rest + @m.$dev$capbs + @m.$dev$cgso + @m.$dev$css
end

* passives
* Cc2 loads x1 in series with the rest of gp2, so its share is the series value.
let cc2 = @c.xdut.xcore.xrx.xcc2.c1$value
let rfb_end = @c.xdut.xcore.xrx.xrfb.xc1.c0$value
let r2_end = @c.xdut.xcore.xrx.xr2.xc0.c0$value
let route_q1 = @c.xdut.cwire_q1$value
let gp2_rest = gp2_rest + r2_end
let x1_passives_rest = rfb_end + cc2 * gp2_rest / (cc2 + gp2_rest)

* read the standing currents at rest
let reference_rest = 0
foreach dev $reference
  let reference_rest = reference_rest + @m.$dev$id
end
let stage1_rest = 0
foreach dev $stage1
  let stage1_rest = stage1_rest + @m.$dev$id
end
let stage2_rest = 0
foreach dev $stage2
  let stage2_rest = stage2_rest + @m.$dev$id
end
let ckstage_rest = 0
foreach dev $ckstage
  let ckstage_rest = ckstage_rest + @m.$dev$id
end
let div1_rest = 0
foreach dev $pullups1
  let div1_rest = div1_rest + @m.$dev$id
end
let div2_rest = 0
foreach dev $pullups2
  let div2_rest = div2_rest + @m.$dev$id
end

* report the rest values in fF and uA
let x1_gates_rest_ff = 1e15 * x1_gates_rest
let x1_drains_rest_ff = 1e15 * x1_drains_rest
let x1_passives_rest_ff = 1e15 * x1_passives_rest
let x2_gates_rest_ff = 1e15 * x2_gates_rest
let x2_drains_rest_ff = 1e15 * x2_drains_rest
let ck_gates_rest_ff = 1e15 * ck_gates_rest
let ck_drains_rest_ff = 1e15 * ck_drains_rest
let q1_gates_rest_ff = 1e15 * q1_gates_rest
let q1_drains_rest_ff = 1e15 * q1_drains_rest
let n1_gates_rest_ff = 1e15 * n1_gates_rest
let n1_drains_rest_ff = 1e15 * n1_drains_rest
let n2_gates_rest_ff = 1e15 * n2_gates_rest
let n2_drains_rest_ff = 1e15 * n2_drains_rest
let n3_gates_rest_ff = 1e15 * n3_gates_rest
let n3_drains_rest_ff = 1e15 * n3_drains_rest
let reference_rest_ua = 1e6 * reference_rest
let stage1_rest_ua = 1e6 * stage1_rest
let stage2_rest_ua = 1e6 * stage2_rest
let ckstage_rest_ua = 1e6 * ckstage_rest
let div1_rest_ua = 1e6 * div1_rest
let div2_rest_ua = 1e6 * div2_rest
print x1_gates_rest_ff x1_drains_rest_ff x1_passives_rest_ff x2_gates_rest_ff x2_drains_rest_ff
print ck_gates_rest_ff ck_drains_rest_ff q1_gates_rest_ff q1_drains_rest_ff
print n1_gates_rest_ff n1_drains_rest_ff n2_gates_rest_ff n2_drains_rest_ff n3_gates_rest_ff n3_drains_rest_ff
print reference_rest_ua stage1_rest_ua stage2_rest_ua ckstage_rest_ua div1_rest_ua div2_rest_ua

* save the same parameters through the transient
foreach dev $x1_gates $gp2_gates $x2_gates $ck_gates $q1_gates $n1_gates $n2_gates $n3_gates
  save @m.$dev$cgg @m.$dev$cgso @m.$dev$cgdo @m.$dev$cgbo
end
foreach dev $x1_drains $gp2_drains $x2_drains $ck_drains $q1_drains $n1_drains $n2_drains $n3_drains
  save @m.$dev$capbd @m.$dev$cgdo @m.$dev$cdd
end
foreach dev $x1_sources $n3_sources
  save @m.$dev$capbs @m.$dev$cgso @m.$dev$css
end
save v(xdut.xcore.xrx.x1) v(xdut.xcore.xrx.gp2) v(xdut.xcore.xrx.x2) v(xdut.xcore.ck) v(xdut.q1)
save v(xdut.xcore.xdiv.n1) v(xdut.xcore.xdiv.n2) v(xdut.xcore.xdiv.n3)

* run the input as in bench main and keep the settled cycles
tran $&step $&stop $&start $&step
echo "nodecap: transient done"

* sum each part on an even time step
linearize
let x1_gates_t = 0 * time
foreach dev $x1_gates
  let x1_gates_t = x1_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let x1_drains_t = 0 * time
foreach dev $x1_drains
  let x1_drains_t = x1_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
foreach dev $x1_sources
  let x1_drains_t = x1_drains_t + @m.$dev$capbs + @m.$dev$cgso + @m.$dev$css
end
let gp2_t = 0 * time
foreach dev $gp2_gates
  let gp2_t = gp2_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
foreach dev $gp2_drains
  let gp2_t = gp2_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let x2_gates_t = 0 * time
foreach dev $x2_gates
  let x2_gates_t = x2_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let x2_drains_t = 0 * time
foreach dev $x2_drains
  let x2_drains_t = x2_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let ck_gates_t = 0 * time
foreach dev $ck_gates
  let ck_gates_t = ck_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let ck_drains_t = 0 * time
foreach dev $ck_drains
  let ck_drains_t = ck_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let q1_gates_t = 0 * time
foreach dev $q1_gates
  let q1_gates_t = q1_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let q1_drains_t = 0 * time
foreach dev $q1_drains
  let q1_drains_t = q1_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let n1_gates_t = 0 * time
foreach dev $n1_gates
  let n1_gates_t = n1_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let n1_drains_t = 0 * time
foreach dev $n1_drains
  let n1_drains_t = n1_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let n2_gates_t = 0 * time
foreach dev $n2_gates
  let n2_gates_t = n2_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let n2_drains_t = 0 * time
foreach dev $n2_drains
  let n2_drains_t = n2_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
let n3_gates_t = 0 * time
foreach dev $n3_gates
  let n3_gates_t = n3_gates_t + @m.$dev$cgg + @m.$dev$cgso + @m.$dev$cgdo + @m.$dev$cgbo
end
let n3_drains_t = 0 * time
foreach dev $n3_drains
  let n3_drains_t = n3_drains_t + @m.$dev$capbd + @m.$dev$cgdo + @m.$dev$cdd
end
foreach dev $n3_sources
  let n3_drains_t = n3_drains_t + @m.$dev$capbs + @m.$dev$cgso + @m.$dev$css
end

* average each part over the settled cycles
let x1_gates_avg = mean(x1_gates_t)
let x1_drains_avg = mean(x1_drains_t)
let gp2_avg = mean(gp2_t)
let x2_gates_avg = mean(x2_gates_t)
let x2_drains_avg = mean(x2_drains_t)
let ck_gates_avg = mean(ck_gates_t)
let ck_drains_avg = mean(ck_drains_t)
let q1_gates_avg = mean(q1_gates_t)
let q1_drains_avg = mean(q1_drains_t)
let n1_gates_avg = mean(n1_gates_t)
let n1_drains_avg = mean(n1_drains_t)
let n2_gates_avg = mean(n2_gates_t)
let n2_drains_avg = mean(n2_drains_t)
let n3_gates_avg = mean(n3_gates_t)
let n3_drains_avg = mean(n3_drains_t)
let cc2 = @c.xdut.xcore.xrx.xcc2.c1$value
let rfb_end = @c.xdut.xcore.xrx.xrfb.xc1.c0$value
let r2_end = @c.xdut.xcore.xrx.xr2.xc0.c0$value
let route_q1 = @c.xdut.cwire_q1$value
let gp2_avg = gp2_avg + r2_end
let x1_passives_avg = rfb_end + cc2 * gp2_avg / (cc2 + gp2_avg)

* swing of each node and its rising crossings of mid-swing
let x1 = v(xdut.xcore.xrx.x1)
let gp2 = v(xdut.xcore.xrx.gp2)
let x2 = v(xdut.xcore.xrx.x2)
let ck = v(xdut.xcore.ck)
let q1 = v(xdut.q1)
let n1 = v(xdut.xcore.xdiv.n1)
let n2 = v(xdut.xcore.xdiv.n2)
let n3 = v(xdut.xcore.xdiv.n3)
let last = length(time) - 1
foreach node x1 gp2 x2 ck q1 n1 n2 n3
  let low = vecmin($node)
  let high = vecmax($node)
  let {$node}_swing_v = high - low
  let above = $node gt (high + low) / 2
  let edges = (above[1,last] - above[0,last-1]) gt 0
  let {$node}_rate_mhz = mean(edges) * length(edges) * rate / periods / 1e6
end

* report in fF, uA and MHz
let x1_gates_ff = 1e15 * x1_gates_avg
let x1_drains_ff = 1e15 * x1_drains_avg
let x1_passives_ff = 1e15 * x1_passives_avg
let x2_gates_ff = 1e15 * x2_gates_avg
let x2_drains_ff = 1e15 * x2_drains_avg
let ck_gates_ff = 1e15 * ck_gates_avg
let ck_drains_ff = 1e15 * ck_drains_avg
let q1_gates_ff = 1e15 * q1_gates_avg
let q1_drains_ff = 1e15 * q1_drains_avg
let q1_passives_ff = 1e15 * route_q1
let n1_gates_ff = 1e15 * n1_gates_avg
let n1_drains_ff = 1e15 * n1_drains_avg
let n2_gates_ff = 1e15 * n2_gates_avg
let n2_drains_ff = 1e15 * n2_drains_avg
let n3_gates_ff = 1e15 * n3_gates_avg
let n3_drains_ff = 1e15 * n3_drains_avg
let gp2_ff = 1e15 * gp2_avg
let cc2_ff = 1e15 * cc2
let rfb_end_ff = 1e15 * rfb_end
print x1_gates_ff x1_drains_ff x1_passives_ff x2_gates_ff x2_drains_ff
print ck_gates_ff ck_drains_ff q1_gates_ff q1_drains_ff q1_passives_ff
print n1_gates_ff n1_drains_ff n2_gates_ff n2_drains_ff n3_gates_ff n3_drains_ff
print gp2_ff cc2_ff rfb_end_ff
print x1_swing_v gp2_swing_v x2_swing_v ck_swing_v q1_swing_v n1_swing_v n2_swing_v n3_swing_v
print x1_rate_mhz gp2_rate_mhz x2_rate_mhz ck_rate_mhz q1_rate_mhz n1_rate_mhz n2_rate_mhz n3_rate_mhz
.endc
.end

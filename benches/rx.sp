Vesta receiver high-pass corners, bias loop margin and stage 1 current

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* source, 50 ohm into Cn and Cp
vsource source 0 dc {vdd/2} ac 1
rsource source in 50

* receiver loaded by the first divider, as in vesta_core
xrx in pd ck vdd 0 vesta_rx
xdiv ck pd q vdd 0 vesta_div2

* loop probes on the nets gn and x1 of vesta_rx
iprobeg 0 xrx.gn dc 0 ac 0
iprobex 0 xrx.x1 dc 0 ac 0

* stage 1 current probes, open until the last operating point
* There x1 is held at its own bias and gp at vdd. The pfet is then off, the nfet
* keeps its gate (gn, through Rfb) and drain at the bias, and the source on x1
* carries exactly the nfet's current, which is I1. Both are nets of the drawn
* cell, so the figure survives the renumbered devices of an extraction.
vholdx holdx 0 dc 0
rholdx holdx xrx.x1 1e15
vholdp holdp 0 dc {vdd}
rholdp holdp xrx.gp 1e15

.control
set num_threads=1
save v(vdd) v(source) v(xrx.gn) v(xrx.gp) v(xrx.x1) i(vholdx)

* check the self-bias point
op
let vgn = v(xrx.gn)
let vx = v(xrx.x1)
let supply = v(vdd)
let biased = abs(vgn - vx) lt 5e-3 and vgn gt 0.3*supply and vgn lt 0.7*supply
if biased eq 0
  echo "rx: operating point not self-biased (gn and x1 below)"
  print vgn vx
  quit 1
end
let bias_x1 = vx
echo "rx: operating point found"

* high-pass corners at both gates
* gn sits inside the Rfb loop, so its corner carries the loop gain. gp has only
* Rbp to the mirror. The higher of the two is the receiver's corner.
ac dec 40 10k 3g
let gain_n = mag(v(xrx.gn)/v(source))
let gain_p = mag(v(xrx.gp)/v(source))
let passband_n = 0
let passband_p = 0
let corner_n = 0
let corner_p = 0
meas ac passband_n max gain_n from=3e7 to=3e9
meas ac passband_p max gain_p from=3e7 to=3e9
let edge_n = passband_n/sqrt(2)
let edge_p = passband_p/sqrt(2)
meas ac corner_n when gain_n=edge_n rise=1
meas ac corner_p when gain_p=edge_p rise=1
if corner_n lt 1e4 or corner_n gt 1e9 or corner_p lt 1e4 or corner_p gt 1e9
  echo "rx: a high-pass corner was not found"
  quit 1
end
let f_hp_n_mhz = corner_n/1e6
let f_hp_p_mhz = corner_p/1e6
let f_hp_mhz = max(f_hp_n_mhz, f_hp_p_mhz)
echo "rx: high-pass corners found"
echo "f_hp_n_mhz = $&f_hp_n_mhz"
echo "f_hp_p_mhz = $&f_hp_p_mhz"
echo "f_hp_mhz = $&f_hp_mhz"

* loop gain from two current injections
* The two-node impedance matrix of gn and x1 gives the return ratio of the Rfb
* loop broken at stage 1's nfet gate with all loading kept:
* T = -Z12 Z21 / (Z11 Z22).
alter vsource acmag=0
alter iprobeg acmag=1
ac dec 40 10k 3g
let z11 = v(xrx.gn)
let z21 = v(xrx.x1)
alter iprobeg acmag=0
alter iprobex acmag=1
ac dec 40 10k 3g
let z12 = v(xrx.gn)
let z22 = v(xrx.x1)
let z11 = ac2.z11
let z21 = ac2.z21
let loop = -(z12*z21)/(z11*z22)
let loopmag = mag(loop)
let lowgain = 0
let f_cross = 0
let loopphase = cph(loop)*180/pi
meas ac lowgain find loopmag at=1e5
meas ac f_cross when loopmag=1 fall=1
if lowgain lt 1
  echo "rx: bias loop gain below one"
  quit 1
end
if f_cross lt 1e4 or f_cross gt 3e9
  echo "rx: loop crossover not found"
  quit 1
end
let phase_cross = -180
meas ac phase_cross find loopphase at=f_cross
echo "rx: loop crossover found"
let pm_deg = 180 + phase_cross
echo "pm_deg = $&pm_deg"

* stage 1 current with x1 held at its bias and the pfet off
alter vholdx dc = op1.bias_x1
alter rholdx resistance = 1
alter rholdp resistance = 1
op
let i1_ua = -1e6*i(vholdx)
let moved = abs(v(xrx.gn) - op1.bias_x1)
if moved gt 1e-3 or i1_ua le 0
  echo "rx: stage 1 current not isolated (gn moved or no current)"
  quit 1
end
echo "i1_ua = $&i1_ua"
.endc
.end

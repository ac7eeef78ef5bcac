Vesta receiver high-pass corner and bias loop margin

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* source, 50 ohm into Cc
vsource source 0 dc {vdd/2} ac 1
rsource source in 50

* receiver loaded by the first divider, as in vesta_core
xrx in pd ck vdd 0 vesta_rx
xdiv ck pd q vdd 0 vesta_div2

* loop probes
* These reach the internal nodes g and x1 of vesta_rx, which must keep those names.
iprobeg 0 xrx.g dc 0 ac 0
iprobex 0 xrx.x1 dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(source) v(xrx.g) v(xrx.x1)

* check the self-bias point
op
let vg = v(xrx.g)
let vx = v(xrx.x1)
let supply = v(vdd)
let biased = abs(vg - vx) lt 5e-3 and vg gt 0.3*supply and vg lt 0.7*supply
if biased eq 0
  echo "rx: operating point not self-biased (g and x1 below)"
  print vg vx
  quit 1
end
echo "rx: operating point found"

* high-pass corner at x1
* x1 is the last linear node. ck follows it through two DC-coupled stages whose
* own offsets clip the small-signal gain, but they add no low-frequency pole.
ac dec 40 10k 3g
let fcorner = 0
let gain = mag(v(xrx.x1)/v(source))
meas ac passband max gain from=1e6 to=3e9
let edge = passband/sqrt(2)
meas ac fcorner when gain=edge rise=1
if fcorner lt 1e4 or fcorner gt 1e9
  echo "rx: high-pass corner not found"
  quit 1
end
let f_hp_mhz = fcorner/1e6
echo "rx: high-pass corner found"
echo "f_hp_mhz = $&f_hp_mhz"

* loop gain from two current injections
* The two-node impedance matrix of g and x1 gives the return ratio of the bias
* loop broken at the first inverter's gate with all loading kept:
* T = -Z12 Z21 / (Z11 Z22).
alter vsource acmag=0
alter iprobeg acmag=1
ac dec 40 10k 3g
let z11 = v(xrx.g)
let z21 = v(xrx.x1)
alter iprobeg acmag=0
alter iprobex acmag=1
ac dec 40 10k 3g
let z12 = v(xrx.g)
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
.endc
.end

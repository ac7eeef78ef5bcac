Vesta receiver jitter estimate at 405 MHz
.param fin=405e6 vpp=0.3

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* source, 50 ohm into Cc
vsource source 0 dc {vdd/2} sin({vdd/2} {vpp/2} {fin}) ac 1
rsource source in 50

* receiver loaded by the first divider, as in vesta_core
xrx in pd ck vdd 0 vesta_rx
xdiv ck q vdd 0 vesta_div2

* ngspice devices are silent in transient, so the jitter is an estimate: the
* rms noise at x1 from .noise at the self-bias point, divided by the slew of x1
* where it crosses that point in a noiseless transient. x1 is at its bias point
* at the crossing, so the small-signal noise of the operating point applies.

.control
set num_threads=1
* check the self-bias point
op
let bias = v(xrx.x1)
let vg = v(xrx.g)
let supply = v(vdd)
let biased = abs(vg - bias) lt 5e-3 and bias gt 0.3*supply and bias lt 0.7*supply
if biased eq 0
  echo "jitter: operating point not self-biased"
  quit 1
end
set level = "$&bias"
echo "jitter: operating point found"

* integrate the noise at x1 from 100 kHz to 4 GHz
* The last argument asks for the per-device totals, to check that Rfb is noisy.
* ngspice gives the integrated totals as rms volts, not squared.
noise v(xrx.x1) vsource dec 20 1e5 4e9 1
setplot
let total = onoise_total
let poly = onoise_total_r.xrx.xrfb.rbody
let noise_mv = 1e3*total
let poly_mv = 1e3*poly
echo "jitter: x1 noise $&noise_mv mV rms, Rfb body $&poly_mv mV rms"
if poly le 0
  echo "jitter: feedback resistor makes no noise"
  quit 1
end
let noise_rms = total
set noise_rms = "$&noise_rms"

* slew of x1 at its bias crossing, after 20 cycles of settling
save v(xrx.x1)
let period = 1/405e6
let stop = 40*period
let start = 20*period
tran 2p $&stop $&start 2p
let slew_up = 0
let slew_down = 0
let time_up = 0
let time_down = 0
meas tran time_up when v(xrx.x1)=$level rise=10
meas tran time_down when v(xrx.x1)=$level fall=10
if time_up gt 0 and time_down gt 0
  let rate = deriv(v(xrx.x1))
  meas tran slew_up find rate at=$&time_up
  meas tran slew_down find rate at=$&time_down
end
if slew_up le 0 or slew_down ge 0
  echo "jitter: x1 crossing not found"
  quit 1
end
echo "jitter: crossings found"
let slew = min(slew_up, -slew_down)
let jitter_ps = 1e12*$noise_rms/slew
echo "jitter_ps = $&jitter_ps"
.endc
.end

Vesta receiver jitter estimate at 405 MHz
.param fin=405e6 vpp=0.3

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* source, 50 ohm into Cc
* The source resistor is noiseless, so every resistor noise left is the receiver's.
vsource source 0 dc {vdd/2} sin({vdd/2} {vpp/2} {fin}) ac 1
rsource source in 50 noisy=0

* receiver loaded by the first divider, as in vesta_core
xrx in pd ck vdd 0 vesta_rx
xdiv ck pd q vdd 0 vesta_div2

* ngspice devices are silent in transient, so the jitter is an estimate. Each
* stage's own noise at its output (x1, x2, ck) comes from .noise at the
* self-bias point, with the part that the stages before it send through taken
* out by their input-referred spectra. Each is divided by the slew of its node
* where a noiseless transient crosses that node's bias level, and the three
* are summed in RSS.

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
let level_x1 = v(xrx.x1)
let level_x2 = v(xrx.x2)
let level_ck = v(ck)
set level1 = "$&level_x1"
set level2 = "$&level_x2"
set level3 = "$&level_ck"
echo "jitter: operating point found, x1 $level1 V, x2 $level2 V, ck $level3 V"

* noise at each stage output from 100 kHz to 4 GHz
* The first run lists every device's total, for the resistor check below.
* ngspice gives the integrated totals as rms volts, not squared.
noise v(xrx.x1) vsource dec 20 1e5 4e9 1
print all > jitter_totals.txt
noise v(xrx.x2) vsource dec 20 1e5 4e9
noise v(ck) vsource dec 20 1e5 4e9
setplot noise5

* own spectra of stages 2 and 3, clipped at zero
let own2 = noise3.onoise_spectrum^2*(1 - noise1.inoise_spectrum^2/noise3.inoise_spectrum^2)
let own3 = noise5.onoise_spectrum^2*(1 - noise3.inoise_spectrum^2/noise5.inoise_spectrum^2)
let own2 = (own2 + abs(own2))/2
let own3 = (own3 + abs(own3))/2
let density1 = noise1.onoise_spectrum^2
let sum1 = integ(density1)
let sum2 = integ(own2)
let sum3 = integ(own3)
let last = length(frequency) - 1
let noise1 = sqrt(sum1[last])
let noise2 = sqrt(sum2[last])
let noise3 = sqrt(sum3[last])
let noise1_mv = 1e3*noise1
let noise2_mv = 1e3*noise2
let noise3_mv = 1e3*noise3
echo "jitter: own noise $&noise1_mv mV at x1, $&noise2_mv mV at x2, $&noise3_mv mV at ck, rms"
set part1 = "$&noise1"
set part2 = "$&noise2"
set part3 = "$&noise3"
if noise1 le 0
  echo "jitter: no noise at x1"
  quit 1
end

* slews at the bias crossings, after 20 cycles of settling
save v(xrx.x1) v(xrx.x2) v(ck)
let period = 1/405e6
let stop = 40*period
let start = 20*period
tran 2p $&stop $&start 2p
let rate1 = deriv(v(xrx.x1))
let rate2 = deriv(v(xrx.x2))
let rate3 = deriv(v(ck))
let found = 0
let parts = 0
foreach stage 1 2 3
  if $stage eq 1
    set node = xrx.x1
    set level = $level1
    set own = $part1
  end
  if $stage eq 2
    set node = xrx.x2
    set level = $level2
    set own = $part2
  end
  if $stage eq 3
    set node = ck
    set level = $level3
    set own = $part3
  end
  let time_up = 0
  let time_down = 0
  let slew_up = 0
  let slew_down = 0
  meas tran time_up when v($node)=$level rise=10
  meas tran time_down when v($node)=$level fall=10
  if time_up gt 0 and time_down gt 0
    meas tran slew_up find rate$stage at=$&time_up
    meas tran slew_down find rate$stage at=$&time_down
  end
  if slew_up gt 0 and slew_down lt 0
    let found = found + 1
    let slew = min(slew_up, -slew_down)
    let part = 1e12*$own/slew
    let parts = parts + part^2
    echo "jitter: stage $stage, $&part ps at a slew of $&slew V/s"
  end
end
if found lt 3
  echo "jitter: a bias crossing was not found"
  quit 1
end
echo "jitter: crossings found"
let jitter_ps = sqrt(parts)
echo "jitter_ps = $&jitter_ps"
.endc
.end

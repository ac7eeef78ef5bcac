Vesta receiver jitter estimate at 405 MHz
.param fin=405e6 vpp=0.3

* supplies
vdd vdd 0 {vdd}
vpd pd 0 0

* source, 50 ohm into Cn and Cp
* The source resistor is noiseless, so every resistor noise left is the receiver's.
vsource source 0 dc {vdd/2} sin({vdd/2} {vpp/2} {fin}) ac 1
rsource source in 50 noisy=0

* receiver loaded by the first divider, as in vesta_core
xrx in pd ck vdd 0 vesta_rx
xdiv ck pd q vdd 0 vesta_div2

* x1 shift for the switching points of stage 2 and the ck stage
* With no input x2 rests high and ck low, where .noise sees no gain. A DC
* current into x1 moves it to each later stage's trip before that stage's noise
* is taken. It is an ideal source in the bench, so it adds no noise or load.
ishift 0 xrx.x1 dc 0

* ngspice devices are silent in transient, so the jitter is an estimate. Each
* stage's own noise at its output (x1, x2, ck) comes from .noise with that
* stage at its switching point (x1 at its bias, x2 or ck at half the supply),
* with the part that the stages before it send through taken out by their
* input-referred spectra at the same point. Each is divided by the slew of its
* node where a noiseless transient crosses that level, and the three are summed
* in RSS.

.control
set num_threads=1
* check the self-bias point
op
let bias = v(xrx.x1)
let vgn = v(xrx.gn)
let supply = v(vdd)
let biased = abs(vgn - bias) lt 5e-3 and bias gt 0.3*supply and bias lt 0.7*supply
if biased eq 0
  echo "jitter: operating point not self-biased"
  quit 1
end
let level_x1 = v(xrx.x1)
let half = v(vdd)/2
set level1 = "$&level_x1"
set half = "$&half"
echo "jitter: operating point found, x1 $level1 V"

* noise of stage 1 at x1's bias from 100 kHz to 4 GHz
* The run lists every device's total, for the resistor check. ngspice gives
* the integrated totals as rms volts, not squared.
noise v(xrx.x1) vsource dec 20 1e5 4e9 1
print all > jitter_totals.txt
setplot previous
set spectrum1 = $curplot

* find the x1 current that puts each later node at half the supply
* Bisect 24 times over -20 to 400 uA. x2 falls and ck rises as the current
* rises.
foreach node xrx.x2 ck
  set low = -20e-6
  set high = 400e-6
  repeat 24
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter ishift dc = $middle
    op
    let above = v($node) gt $half
    if $node eq ck
      let above = v($node) lt $half
    end
    if above
      set low = $middle
    else
      set high = $middle
    end
  end
  let level = v($node)
  let error = abs(level - $half)
  if error gt 0.05*$half
    echo "jitter: $node does not reach half the supply"
    quit 1
  end
  if $node eq ck
    set level3 = "$&level"
    set shift3 = $middle
  else
    set level2 = "$&level"
    set shift2 = $middle
  end
end
echo "jitter: switching points found, x2 $level2 V at $shift2 A, ck $level3 V at $shift3 A"

* noise at the switching points of stage 2 and the ck stage
* Plot numbers follow every analysis run, so each spectrum's plot is named as
* it is made.
alter ishift dc = $shift2
noise v(xrx.x1) vsource dec 20 1e5 4e9
setplot previous
set before2 = $curplot
noise v(xrx.x2) vsource dec 20 1e5 4e9
setplot previous
set spectrum2 = $curplot
alter ishift dc = $shift3
noise v(xrx.x2) vsource dec 20 1e5 4e9
setplot previous
set before3 = $curplot
noise v(ck) vsource dec 20 1e5 4e9
setplot previous
set spectrum3 = $curplot

* own spectra of stages 2 and 3, clipped at zero
let own2 = {$spectrum2}.onoise_spectrum^2*(1 - {$before2}.inoise_spectrum^2/{$spectrum2}.inoise_spectrum^2)
let own3 = {$spectrum3}.onoise_spectrum^2*(1 - {$before3}.inoise_spectrum^2/{$spectrum3}.inoise_spectrum^2)
let own2 = (own2 + abs(own2))/2
let own3 = (own3 + abs(own3))/2
let density1 = {$spectrum1}.onoise_spectrum^2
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
if noise1 le 0 or noise2 le 0 or noise3 le 0
  echo "jitter: a stage makes no noise"
  quit 1
end

* slews at the switching levels, after 20 cycles of settling
alter ishift dc = 0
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
  echo "jitter: a switching crossing was not found"
  quit 1
end
echo "jitter: crossings found"
let jitter_ps = sqrt(parts)
echo "jitter_ps = $&jitter_ps"
.endc
.end

* Vesta divider switching thresholds

vsup vdd 0 {vdd}

* set q low with two pulses, then ramp ck up and down over 300 ns each
vclk pa 0 pwl(
+ 0 0 5n 0 5.15n {vdd} 7n {vdd} 7.15n 0
+ 9n 0 9.15n {vdd} 11n {vdd} 11.15n 0
+ 30n 0 330n {vdd} 360n {vdd} 660n 0 700n 0)

.param rck=2k
rcka pa cka {rck}

xa cka 0 qa vdd 0 vesta_div2
xla qa 0 qla vdd 0 vesta_div2

.ic v(qa)=0

* The rising ramp starts with q low and n1 high, so n2 falls at the raised
* threshold of mp1. The falling ramp starts with q high and n3 charged, so
* n2 rises at the lowered threshold of mn1.
.meas tran vt_plus_mv find par('1000*v(cka)') when v(xa.n2)={vdd/2} fall=1 td=30n
.meas tran vt_minus_mv find par('1000*v(cka)') when v(xa.n2)={vdd/2} rise=1 td=345n

* margins to VDD/2 + 100 mV and VDD/2 - 100 mV
.meas tran vt_plus_margin_mv param='vt_plus_mv - 1000*vdd/2 - 100'
.meas tran vt_minus_margin_mv param='1000*vdd/2 - 100 - vt_minus_mv'

* lowest q on the falling ramp
* q must stay high while ck falls. A dip that reaches the second divider's
* VT- and comes back is a false clock pulse, and VT- is held at or below
* VDD/2 - 100 mV, so the margin is taken to VDD/2 + 100 mV. If q never rose
* on the rising ramp, the minimum is low and the margin fails. ngspice takes
* a min over whatever part of the window it reached, so q_fall_end_mv fails
* the margin when the run stops before the ramp ends.
.meas tran q_fall_min_mv min par('1000*v(qa)') from=345n to=660n
.meas tran q_fall_end_mv find par('1000*v(qa)') at=660n
.meas tran q_fall_margin_mv param='q_fall_min_mv + 0*q_fall_end_mv - 1000*vdd/2 - 100'

.save v(cka) v(qa) v(xa.n2)
.tran 100p 700n 0 100p

.end

* Vesta divider mid-rail immunity

vsup vdd 0 {vdd}

* ramp ck from 0 to VDD/2 in 5 ns at 20 ns, then a 200 mVpp 1 MHz sine from 30 ns
* The ramp is judged too: the q-high start falls on it, which is its one allowed transition.
vcentre centre 0 pwl(0 0 20n 0 25n {vdd/2})
vsine level centre sin(0 0.1 1meg 30n)

* preset qa low with two clock pulses and qb high with three
vpresa pa level pwl(
+ 0 0 5n 0 5.15n {vdd} 7n {vdd} 7.15n 0
+ 9n 0 9.15n {vdd} 11n {vdd} 11.15n 0)
vpresb pb level pwl(
+ 0 0 5n 0 5.15n {vdd} 7n {vdd} 7.15n 0
+ 9n 0 9.15n {vdd} 11n {vdd} 11.15n 0
+ 13n 0 13.15n {vdd} 15n {vdd} 15.15n 0)

* drive through the receiver output resistance
.param rck=22k
rcka pa cka {rck}
rckb pb ckb {rck}

* devices under test, each loaded by a second divider
xa cka 0 qa vdd 0 vesta_div2
xla qa 0 qla vdd 0 vesta_div2
xb ckb 0 qb vdd 0 vesta_div2
xlb qb 0 qlb vdd 0 vesta_div2

* start both outputs low so the pulse counts set the states
.ic v(qa)=0 v(qb)=0

* run four sine cycles with the step bounded to 1 ns
.save v(qa) v(qb)
.tran 100p 4030n 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata midrail.dat v(qa) v(qb)
.endc

.end

* Vesta divider with its clock held high

vsup vdd 0 {vdd}

* preset qa low with two clock pulses and qb high with three, then hold ck
* high from 20 ns, so that qa rests high and qb rests low with n1 undriven
vpresa pa 0 pwl(
+ 0 0 5n 0 5.15n {vdd} 7n {vdd} 7.15n 0
+ 9n 0 9.15n {vdd} 11n {vdd} 11.15n 0
+ 20n 0 20.15n {vdd})
vpresb pb 0 pwl(
+ 0 0 5n 0 5.15n {vdd} 7n {vdd} 7.15n 0
+ 9n 0 9.15n {vdd} 11n {vdd} 11.15n 0
+ 13n 0 13.15n {vdd} 15n {vdd} 15.15n 0
+ 20n 0 20.15n {vdd})

* drive through the receiver output resistance
.param rck=2k
rcka pa cka {rck}
rckb pb ckb {rck}

* devices under test, each loaded by a second divider
xa cka 0 qa vdd 0 vesta_div2
xla qa 0 qla vdd 0 vesta_div2
xb ckb 0 qb vdd 0 vesta_div2
xlb qb 0 qlb vdd 0 vesta_div2

* start both outputs low so the pulse counts set the states
.ic v(qa)=0 v(qb)=0

* Hold for 50 us with the step bounded to 1 ns. Leakage lifts an undriven n1
* into m5 only after microseconds, so a short hold would pass a late edge.
.save v(qa) v(qb) v(xb.n1)
.tran 100p 50u 0 1n

* measure the held n1 after it settles
.meas tran n1_held_v max v(xb.n1) from=40u to=50u

.control
run
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(qa) v(qb)
.endc

.end

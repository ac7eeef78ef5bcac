* Vesta divider DC-level immunity

vsup vdd 0 {vdd}

* hold ck at 0 to VDD in tenths, 100 ns each from 20 ns
vlevel level 0 pwl(
+ 0 0 20n 0
+ 120n {0.0*vdd} 120.3n {0.1*vdd}
+ 220n {0.1*vdd} 220.3n {0.2*vdd}
+ 320n {0.2*vdd} 320.3n {0.3*vdd}
+ 420n {0.3*vdd} 420.3n {0.4*vdd}
+ 520n {0.4*vdd} 520.3n {0.5*vdd}
+ 620n {0.5*vdd} 620.3n {0.6*vdd}
+ 720n {0.6*vdd} 720.3n {0.7*vdd}
+ 820n {0.7*vdd} 820.3n {0.8*vdd}
+ 920n {0.8*vdd} 920.3n {0.9*vdd}
+ 1020n {0.9*vdd} 1020.3n {1.0*vdd}
+ 1120n {vdd})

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

.save v(qa) v(qb)
.tran 50p 1120n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata dclevel.dat v(qa) v(qb)
.endc

.end

* Vesta prescaler

.subckt vesta_prescaler in pd out vdd vss
xcore in pd q1 vdd vss vesta_core
xdiv q1 pd q2 vdd vss vesta_div2
xdrv q2 out vdd vss vesta_outdrv

* estimated routes
cwire_q1 q1 vss 3f
cwire_q2 q2 vss 2f
cwire_out out vss 2f
.ends vesta_prescaler

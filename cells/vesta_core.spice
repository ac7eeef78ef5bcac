* Vesta core

.subckt vesta_core in pd q vdd vss
xrx in pd ck vdd vss vesta_rx
xdiv ck q vdd vss vesta_div2

* estimated route of ck between receiver and divider
cwire_ck ck vss 3f
.ends vesta_core

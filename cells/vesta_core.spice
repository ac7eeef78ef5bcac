* Vesta core

.subckt vesta_core in pd q vdd vss
xrx in pd ck vdd vss vesta_rx
xdiv ck pd q vdd vss vesta_div2
.ends vesta_core

* A capacitor whose value is cut off

.subckt cell_a in out vdd vss
Cw0 out vss 1.5e-15
Cw1 in out 2.5e-1x6
.ends cell_a

* Two cells with known wiring

.subckt cell_a in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 out vss 1.5e-15
Cw1 in out 2.5e-16
Cw2 out vdd
+ 0.25f
Cw3 in vss 1e-15
.ends cell_a

.subckt cell_b in out vdd vss
Cw0 in vss 3f
Cw1 in out c=0.5f
.ends cell_b

* A cell with devices outside the kit's standard set

.subckt nokit_cell in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss
+ nokit_nfet w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
m1 out in vss vss nokit_mos w=0.42u l=0.15u
.ends nokit_cell

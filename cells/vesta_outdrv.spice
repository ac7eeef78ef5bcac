* Vesta output driver

.subckt vesta_outdrv a y vdd vss

* minimum inverter, so q2 sees about 1.5 fF
xmn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Size the last stage for the flip-flop clock pin (1.8 fF) and 12 fF of route,
* about 100 ps edges at 101 MHz with pfet twice the nfet for equal edges.
xmn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends vesta_outdrv

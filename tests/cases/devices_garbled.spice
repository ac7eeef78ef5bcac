* A device outside any subcircuit

xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.subckt open_cell a b
xmp a b a a sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

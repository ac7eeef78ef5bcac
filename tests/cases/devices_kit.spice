* Kit devices only

.subckt kit_cell in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap out in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres in vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRES2 in vdd vss sky130_fd_pr__res_high_po w=0.35 l=20
xlow out vss kit_load
cwire out vss 2f
.ends kit_cell

.subckt kit_load a vss
xmn a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kit_load

* Vesta input receiver

.subckt vesta_rx in pd ck vdd vss

* coupling capacitor, about 2.0 pF
* c1 is the metal 3 bottom plate, so its substrate capacitance hangs on the driven input, not on g.
* The size keeps Rfb short for its poly-to-substrate capacitance and puts f_hp near 3 MHz at tt.
xcc g in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* self-biased inverter, three fingers
* Every stage uses a 5 um pMOS over a 1.26 um, 0.3 um long nMOS. That ratio puts both devices at
* the same inversion level, so their average currents grow alike when a large sine appears and the
* output mean stays at the trip point. A weaker pMOS lets the mean of x1 fall by tens of mV at
* ss_cold when the input starts, and Rfb needs about 100 ns to restore it, while the DC-coupled
* stages sit at one rail.
* The third finger raises stage 1's gain at 405 MHz against its gain at 10 to 30 MHz, where ripple
* on vdd acts as an input offset. With two fingers ss_cold tolerated 43.75 mVpp there, with three
* it divides with 60 mVpp.
xswa top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1a x1 g top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a x1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswb top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1b x1 g top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b x1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback resistor, 1046 squares, about 340 kohm
xrfb g x1 vss sky130_fd_pr__res_high_po w=0.35 l=244

* second inverter, DC-coupled
* xrep2 top2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* It is narrower than a stage-1 switch (4 against 6 um) to limit this stage's pull-up peaks. With a large
* swing on x1 the mean of x2 then falls towards the trip point of the ck stage, while its DC level moves by
* only a few mV. With 6 um a mismatch sample that left x2 high missed min_amplitude at ss_cold on the extraction.
xrep2a top2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2a x2 x1 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2b top2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2b x2 x1 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* ck load: four clocked gates of vesta_div2 (about 6 fF), these drains (about 8 fF), wire in vesta_core.
* Rfb (7 fF per end), the clamp and the gate hang on x1 instead, behind two stages of gain.
xp3 ck x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 ck x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* power-down clamp
* A minimum nfet is enough, because stage 1 is cut off by its switch while pd is high.
* Pulling x1 low sets x2 high and ck low, so every node rests on a rail while pd is high.
xclamp x1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fast-start gate
* 0.84 um devices settle g and x1 within a few ns while adding little to x1.
xtgn g fast x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgp g fastb x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pd delay
* xhold resets hold within a nanosecond of pd rising, and only xbleed (long channel) discharges it,
* so a short pd pulse still gives the full delay after release.
xdin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold hold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbleed hold pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhcap vss hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drive
* Minimum inverters, because they drive only the two small gate devices.
xfbn fastb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfbp fastb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn fast fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp fast fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends vesta_rx

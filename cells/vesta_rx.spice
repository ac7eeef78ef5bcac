* Vesta input receiver

.subckt vesta_rx in pd ck vdd vss

* coupling capacitor, about 2.0 pF
* c1 is the metal 3 bottom plate, so its substrate capacitance hangs on the driven input, not on g.
* With Rfb it puts f_hp near 4 MHz at every corner, and its area keeps g's own 0.1 pF small beside it.
xcc g in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* self-biased inverter, two fingers
* Every inverter of the chain is built from low-threshold devices. A self-biased standard inverter
* draws 35 times less at ss_cold than at tt (1.0 against 35 uA for 5/0.15 over 1.26/0.3 um), because
* at ss_cold both devices sit below threshold. With low-threshold devices the ratio is 3.4, so the
* current that ss_cold needs for 900 MHz on the drawn core costs far less at tt.
* One finger is a 2/0.35 um pMOS over a 0.42/0.3 um nMOS, the smallest low-threshold nMOS. That
* ratio keeps x1's mean near the trip point when the sine starts, so ck is running with both phases
* within ten input periods at ss_cold. Stage 2 is made of the same fingers.
* Two fingers share x1 in the middle, each with its own half of the power-down switch.
* The switches are standard devices, fully on with their gates at 0 V, 1.5 um each so that they
* drop little of the headroom.
xswa top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1a x1 g top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a x1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswb top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1b x1 g top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b x1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* feedback resistor, 697 squares, about 230 kohm
* With Cc it sets how fast g climbs to the trip point after power-on, when x1 sits at vdd: at 366 um
* (340 kohm) that took the output 530 ns after the ramp at ss_cold, at 244 um 303 ns. It is also
* shorter poly under x1 and g.
xrfb g x1 vss sky130_fd_pr__res_high_po w=0.35 l=244

* second inverter, DC-coupled
* Two fingers of stage 1, each with an always-on copy of a stage-1 switch, so that this stage trips
* at the bias of the first. With one finger x2 swung only from 0.53 to 1.17 V at 900 MHz and ss_cold
* on the extraction, and ck rose in 133 ps.
xrep2a top2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2a x2 x1 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2b top2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2b x2 x1 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
* ck load: four clocked gates of vesta_div2 (about 8 fF), these drains, and 7 fF of drawn wire.
* It has no switch, so its pMOS is narrower than a finger's ratio gives (3 over 0.95 um), which puts
* its trip near that of stage 2. With 4.5 um ck stayed high for 55% of the cycle at 900 MHz and
* ss_cold, q1 for only 30%, and the second divider failed (10 wrong periods); 3 um gives 0.
* A larger stage loads x2 more than it sharpens ck.
xp3 ck x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 ck x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.95 l=0.3 ad=0.2755 as=0.2755 pd=2.48 ps=2.48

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

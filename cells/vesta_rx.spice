* Vesta input receiver

.subckt vesta_rx in pd ck vdd vss

* coupling capacitors, bottom plates on in
* Cn (2.0 pF) with Rfb and Cp (1.0 pF) with Rbp put both high-pass corners between 1.4 and
* 3.7 MHz over the corners.
xcn gn in sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcp gp in sky130_fd_pr__cap_mim_m3_1 w=26 l=19.3

* constant-gm reference
* A beta multiplier (xm2 four times xm1, Rref in its source) sets gm rather than current, so
* I1 is 33, 50 and 72 uA at ss_cold, tt and ff_hot on the extraction. The loop pfets are long,
* because at 0.15 um their drain voltages spread the loop current 3.7 times from ss_cold to
* ff_hot (1.8 times now).
* Every pfet of the reference and of both stages has its own power-down switch of one size,
* so that all mirror sources sit at the same drop. The switches take pdlate, which follows pd
* through two inverters, so that the pfets turn on only after pd has crossed.
xsw3 rail3 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 loop loop rail3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw4 rail4 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 nbias loop rail4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a loop nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b loop nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c loop nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d loop nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref degen vss vss sky130_fd_pr__res_high_po w=0.35 l=30

* mirror output
* Three copies of xm1 pull the mirror's diode, a finger of stage 1's pfet, so pbias carries
* three times the loop current.
xm5a pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5c pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw6 rail6 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 pbias pbias rail6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* kick stays high until xsense, a copy of xm1, carries the loop current. The 20 um pull-up
* then costs under 1 uA. pd cuts it through a minimum switch and holds kick low. Its own gate
* is tied to vss, because on pd its 8 um2 of gate coupled the pd edge into vdd.
xsupcut pullup pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup kick vss pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoff kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick loop kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park the bias low in power-down
* gp and gp2 follow pbias to 0 V through Rbp and R2. After a long power-down a floating gp
* leaks up to near vdd, and only the reference can pull Cp down again (hundreds of ns). From
* 0 V the mirror's diode pulls gp up to its bias within t_fs instead.
xparkp pbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkl loop pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, split-gate inverter
* Ten pfet fingers mirror pbias. They are 0.25 um long so that I1 follows the mirror over the
* corners. At 0.15 um it rose 2.2 times from ss_cold to tt as x1 left the diode's drain
* voltage. The four nfets (0.9/0.3 um) sit about as far into inversion as the pfet. A large
* input then moves x1's mean little, which stage 2 needs at once, because the mean recovers
* only through Rfb. With eight 1/0.15 um fingers the mean fell 0.24 V as a 1.2 GHz sine began
* at ss_cold, and ck took 25 ns to swing. The 0.3 um length is for matching with the replica:
* at 0.6/0.15 um two of twelve mismatch samples rested with ck high.
xrbp gp pbias vss sky130_fd_pr__res_high_po w=0.35 l=69
xrfb gn x1 vss sky130_fd_pr__res_high_po w=0.35 l=240
xsw1a rail1a pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1a x1 gp rail1a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1b rail1b pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b x1 gp rail1b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1c rail1c pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1c x1 gp rail1c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1d rail1d pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1d x1 gp rail1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1e rail1e pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1e x1 gp rail1e vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1f rail1f pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1f x1 gp rail1f vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1g rail1g pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1g x1 gp rail1g vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1h rail1h pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1h x1 gp rail1h vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1i rail1i pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1i x1 gp rail1i vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1j rail1j pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1j x1 gp rail1j vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38
xn1b x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38
xn1c x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38
xn1d x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.3 ad=0.261 as=0.261 pd=2.38 ps=2.38

* stage 2, replica nfet and AC-coupled pfet
* xn2 has the current density of stage 1's nfet, so it trips at x1's bias. It is two fingers
* wide because one finger (with 1 um pfets) left x2 swinging only from 0.15 to 1.05 V at 900
* MHz at ss_cold on the extraction, where the divider missed every period. The pfets carry
* more than the replica's share, so x2 rests high and ck low with no input. Their width also
* sets ck's duty under signal. At 2.6 um ck stayed high for 60% of the period for the first 20
* ns of a 900 MHz input at ss_cold, and at 4.2 um the start at 1 GHz got worse. They are 0.15
* um long to keep the gate that x1 drives through Cc2 small.
* Cc2 is 72 fF because gp2 carries 12 fF of wiring. At 32 fF gp2 swung 0.6 V against x1's
* 0.8 V, the nfet outran the pfet and x2's mean fell under signal. R2 was shortened as Cc2
* grew, so that R2 Cc2 stays where it was.
xcc2 gp2 x1 sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xr2 gp2 pbias vss sky130_fd_pr__res_high_po w=0.35 l=40
xsw2a rail2a pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a x2 gp2 rail2a vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsw2b rail2b pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2b x2 gp2 rail2b vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xn2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.3 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ck stage
* The nfets are 2.5 um so that ck falls fast enough for the divider. At 900 MHz at ss_cold ck
* rises in 101 ps and falls in 82 ps from 20% to 80% on the extraction (116 ps fall with
* 1.5 um nfets). With 4 um nfets x2 swung less and both edges slowed.
xp3a ck x2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3a ck x2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp3b ck x2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3b ck x2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* power-down clamp and x2 pull-up
xclamp x1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlift x2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pd delay
* xhold resets hold within a nanosecond of pd rising, and only xbleed (long channel) discharges it,
* so a short pd pulse still gives the full delay after release.
xdin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold hold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbleed hold pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhcap vss hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive
* With gp parked at 0 V the pfets draw several mA for a few ns once their switches close.
* Driven straight from pd they began to conduct before pd's own crossing, which put about
* 220 nA at tt into the standby mean of the last 100 ns before release.
xlaten pdlate pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatep pdlate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast-start enable
* The gates close only while pd is low and hold is still high. Closed during power-down they
* would tie gn to the clamped x1 and gp to the parked pbias for nothing.
xnandp1 fastb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandp2 fastb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandn1 fastb hold stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandn2 stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn fast fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp fast fastb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast-start gates, gn to x1 and both pfet gates to pbias
xtnn gn fast x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtnp gn fastb x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtpn gp fast pbias vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtpp gp fastb pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtqn gp2 fast pbias vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtqp gp2 fastb pbias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends vesta_rx

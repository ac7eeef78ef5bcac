* Vesta input receiver

.subckt vesta_rx in pd ck vdd vss

* coupling capacitors, bottom plates on in
* Cn (1.5 pF) with Rfb and Cp (1.0 pF) with Rbp put both high-pass corners between 1.4 and
* 5.0 MHz over the corners and the slow passive crossing.
* Cn is 0.75 of its former 2.0 pF, as I1 is, so that I1 still charges it within t_fs.
xcn gn in sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcp gp in sky130_fd_pr__cap_mim_m3_1 w=26 l=19.3

* constant-gm reference
* A beta multiplier (xm2 four times xm1, Rref in its source) sets gm rather than current, so
* I1 is 21, 33 and 49 uA at ss_cold, tt and ff_hot on the extraction. The loop pfets are long,
* because at 0.15 um their drain voltages spread the loop current 3.7 times from ss_cold to
* ff_hot.
* The loop devices, their copies xm5 and xsense are four times the area of the former 2/1 and
* 4/1 um at the same W/L, because their mismatch spread I1 by 17% (one sigma) at ss_cold and
* lifted vmin at 900 MHz to 223 mVpp in one of ten samples. The loop current's spread fell from
* 14% to 7.5%, and I1's to 12%, of which the diode xm6 against stage 1's fingers gives most.
* Each mirror branch has a power-down switch made of fingers of xsw6's size, one finger for
* each diode current it carries, so that all mirror sources sit at the same drop. The switches
* take pdlate, which follows pd through two inverters, so that the pfets turn on only after pd
* has crossed.
xsw3 rail3 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a loop loop rail3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xm3b loop loop rail3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsw4 rail4 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a nbias loop rail4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xm4b nbias loop rail4 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a loop nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b loop nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c loop nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d loop nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rref is 34 um, so the extracted receiver draws 159 uW at tt with the wider replica. At
* 30 um it drew 166 uW, and 2 um more takes about 3 uW off.
xrref degen vss vss sky130_fd_pr__res_high_po w=0.35 l=34

* mirror output
* Three copies of xm1 pull the mirror's diode, a finger of stage 1's pfet, so pbias carries
* three times the loop current.
xm5a pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw6 rail6 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 pbias pbias rail6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* kick stays high until xsense, a copy of xm1, carries the loop current. The 20 um pull-up
* then costs under 1 uA. pd cuts it through a minimum switch and holds kick low. Its own gate
* is tied to vss, because on pd its 8 um2 of gate coupled the pd edge into vdd.
xsupcut pullup pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsup kick vss pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoff kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick loop kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park the bias low in power-down
* gp and gp2 follow pbias to 0 V through Rbp and R2. After a long power-down a floating gp
* leaks up to near vdd, and only the reference can pull Cp down again (hundreds of ns). From
* 0 V the mirror's diode pulls gp up to its bias within t_fs instead.
xparkp pbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkl loop pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, split-gate inverter
xrbp gp pbias vss sky130_fd_pr__res_high_po w=0.35 l=69
xrfb gn x1 vss sky130_fd_pr__res_high_po w=0.35 l=240

* stage 1 pfet, eight fingers on shared drains
* Each finger is a copy of the mirror's diode xm6, so I1 is eight diode currents. The fingers
* are long so that I1 follows the mirror over the corners. At 0.15 um it rose 2.2 times from
* ss_cold to tt as x1 left the diode's drain voltage. They are 0.26 um rather than 0.25 um,
* because below 0.26 um the kit's generator puts every second gate contact on the far side
* of shared diffusion. Neighbouring fingers share their drains on x1 and their sources on
* rail1, so each finger carries half of a shared diffusion and the two end fingers their
* whole outer source.
* One switch finger per pfet finger, drawn as separate devices
xsw1a rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1b rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1c rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1d rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1e rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1f rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1g rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1h rail1 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1a x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.58 pd=2.29 ps=4.58
xp1b x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp1c x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp1d x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp1e x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp1f x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp1g x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.29 pd=2.29 ps=2.29
xp1h x1 gp rail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.26 ad=0.29 as=0.58 pd=2.29 ps=4.58

* stage 1 nfet, four fingers on shared drains
* Four 0.72/0.3 um fingers carry I1 at about the current density of the former four 0.9/0.3 um
* fingers, so the nfet sits about as far into inversion as the pfet. A large input then moves x1's mean little,
* which stage 2 needs at once, because the mean recovers only through Rfb. With eight
* 1/0.15 um fingers the mean fell 0.24 V as a 1.2 GHz sine began at ss_cold, and ck took
* 25 ns to swing. The 0.3 um length is for matching with the replica: at 0.6/0.15 um two of
* twelve mismatch samples rested with ck high.
xn1a x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.3 ad=0.1044 as=0.2088 pd=1.01 ps=2.02
xn1b x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.3 ad=0.1044 as=0.1044 pd=1.01 ps=1.01
xn1c x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.3 ad=0.1044 as=0.1044 pd=1.01 ps=1.01
xn1d x1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.3 ad=0.1044 as=0.2088 pd=1.01 ps=2.02

* stage 2, replica nfet and AC-coupled pfet
* xn2 has stage 1's nfet length and gate, so it runs at that nfet's current density and trips
* at x1's bias. At 1.4 um it carries about half of I1.
* The pfets carry more than the replica's share, so x2 rests high and ck low with no input.
* That offset, referred to x1, is 74, 116 and 160 mV at ss_cold, tt and ff_hot on the
* extraction, and its mismatch sigma is 14 mV at ss_cold. With the replica at 1.1 um it was
* 108, 162 and 220 mV. Under a 231 mVpp sine at 900 MHz at ss_cold x2 then settled so high
* that ck was high for 37% of the period, and vmin there was 236 mVpp.
* The pfets are 0.15 um long to keep the gate that x1 drives through Cc2 small. Narrowing them
* to 1 um also cuts the offset, but x2 then no longer rose past 1.05 V at ss_cold and the
* output lost periods.
* Cc2 is 28 fF against 14.5 fF of extracted wiring on gp2. At 45 fF, with R2 at 64 um, x2
* settled higher under signal and vmin at 900 MHz at ss_cold rose from 236 to 261 mVpp.
* R2 is 103 um, so that R2 Cc2 stays where it was. The top plate is on x1, so the bottom
* plate's parasitic loads gp2 rather than x1 (x1 carried 1.8 fF more the other way round).
xcc2 x1 gp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=3.5
xr2 gp2 pbias vss sky130_fd_pr__res_high_po w=0.35 l=103
* three switch fingers for the replica's three diode currents
xsw2a rail2 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2b rail2 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2c rail2 pdlate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2a x2 gp2 rail2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp2b x2 gp2 rail2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38

* ck stage
* ck carries about 9 fF of divider gates and 6 fF of wiring inside the receiver. The pfets are
* wider than the nfets to raise the stage's trip, because near vmin x2 dips below the trip only
* briefly and ck's high phase is what the divider loses first. At 900 MHz at ss_cold ck rises
* in 83 ps and falls in 96 ps. With 1.75 um nfets the receiver drew 2.7 uW more at tt. On the
* schematic of the former stage 2, 1.4 um nfets with 2.8 um pfets gave a wrong period at 231
* to 253 mVpp at 900 MHz at ss_cold.
xp3a ck x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp3b ck x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn3a ck x2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn3b ck x2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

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

* Vesta Schmitt-merged TSPC divide-by-2

.subckt vesta_div2 ck pd q vdd vss

* stage 1, n1 follows the inverse of q while ck is low
* m1 and m2 must raise n1 within a low phase at 1 GHz at ss_cold on the
* extraction, where n1 carries about 4.5 fF of drawn wire.
xm1 x1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm2 n1 ck x1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm3 n1 q vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* n1 hold
* With ck held high and q low nothing drives n1, and m2's drain junction
* leaks more into it than m3 takes out (q toggled 1.5 us into a hold at
* ff_hot). mh1 and mh2 keep n1 low while ck is high. Their gate n1b is the
* inverse of n1, so the hold is off whenever n1 is high and never fights the
* evaluation, which on a slow ramp waits with n1 undriven until n2 falls.
xmhp n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh1 n1 n1b nh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh2 nh ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2 precharge and evaluate
* m4 is the largest gate on ck and precharges n2 alone while q is high.
* At 1.4 to 1.6 um wide and 0.45 um long the cell divided by three at 1 GHz
* at ss_cold. A shorter m4 lowers VT- at ff_hot, where 1.26/0.3 um left
* 38 mV of margin over 10 mismatch samples, against 60 mV at 1.47/0.35 um.
xm4 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.47 l=0.35 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
xm5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xm6 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* Schmitt pair in stage 2
* mp1 holds n2 high while q is low and sets VT+ against m5 and m6. VT+ is
* lowest at ff_hot, where 0.75 um against 0.9 um left too little margin for
* mismatch. Stage 2 is sized at 0.7 of that ratio to save power, and at 0.6
* q1 no longer clocked the second divider at 1 GHz at ss_cold.
* mn1 parallels m5 into the ck-gated foot, so it holds n2 low while q is high
* and ck is high, yet never fights the precharge once ck is low. Its gate n3
* is charged only through m8, so it is off for a small clock near mid-rail.
xmp1 n2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xmn1 n2 n3 x2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* stage 3 output
* m7 is wide and m9 narrow so that q starts to rise while n2 is still
* falling against mp1, which releases mp1 early. q carries the second
* divider and about 7 fF of drawn wire. m9 must empty n3 before ck rises
* after a short precharge of n2 at ss_cold. Otherwise mn1 still conducts at
* the edge, pulls n2 back, and the cell divides by three.
xm7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xm8 q ck n3 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm9 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* q keeper
* The inverter and switches are minimum size, so they add little load on q.
* q floats while ck is low, and m8 leaks enough just below Vtn to move it by
* volts in 100 ns. The devices with fixed gates limit the pull-up to about
* 3.7 uA at tt (q at mid-rail), below the m8 current at the first level above
* Vtn and above it at the level below. With 8 um limiters (0.7 uA) q fell
* over 10 ns with ck held at 0.2 VDD at ff_hot.
* The low side needs no limiter. mkn returns q to n3, so it holds q low
* through m9 while n2 is high and lets go as soon as n2 falls to raise q.
xmip qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp q qn kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp kp vss kp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp2 kp2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn q qn n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down hold
* Holds q low while pd is high, so both cells rest on rails and start from q low.
xmpd q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vesta_div2

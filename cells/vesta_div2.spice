* Vesta Schmitt-merged TSPC divide-by-2

.subckt vesta_div2 ck pd q vdd vss

* stage 1, n1 follows the inverse of q while ck is low
* With ck held high and q low nothing drives n1, so m2 is high-threshold and
* m3 low-threshold. Their leakage then no longer lifts n1 into m5 within
* microseconds (with standard devices q toggled 1.54 us into a hold at
* ff_hot). The slower m2 needs m1 and m2 at 1.26 um for n1 to rise within a
* low phase at 900 MHz at ss_cold on the extraction.
xm1 x1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm2 n1 ck x1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xm3 n1 q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* stage 2 precharge and evaluate
* m4 is lengthened to 0.45 um so that it overcomes mn1 only below VT-. It is
* 1.89 um wide, twice m5 and m6, because with q high it
* precharges n2 alone. At 1.26 um n2 rose in 1.1 ns at 900 MHz at ss_cold on
* the extraction, longer than a low phase, and the drawn core divided by three.
xm4 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.45 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
xm5 n2 n1 x2 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xm6 x2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

* Schmitt pair in stage 2
* mp1 holds n2 high while q is low, which puts VT+ about 330 mV above VDD/2
* at tt. It still fights m5 and m6 at full ck, so it keeps the ratio to m5
* and m6 that VT+ at ff_hot needs with mismatch, and no more. Stage 2 is
* 1.5 times the first cut, so the drawn wire on n2 slows it less.
* mn1 parallels m5 into the ck-gated foot, so it holds n2 low while q is high
* and ck is high, yet never fights the precharge once ck is low. Its gate n3
* is charged only through m8, so it is off for a small clock near mid-rail.
xmp1 n2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
xmn1 n2 n3 x2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* stage 3 output
* m7 is wide and m9 narrow so that q starts to rise while n2 is still
* falling against mp1, which releases mp1 early. m7 is 2.52 um because q
* carries 7.9 fF of drawn wire and the second divider: at 1.89 um q rose only
* to 1.22 V at 900 MHz at ss_cold on the extraction. m9 is 0.84 um so that it
* empties n3 before ck rises after a short precharge of n2 at ss_cold.
* Otherwise mn1 still conducts at the edge, pulls n2 back, and the drawn
* cell divides by three at 900 MHz. m8 is wide so that q falls
* within 10 ns against the keeper at the first static ck level above Vtn.
* 2.1 um covers the 7.6 fF of drawn wire on q (at 1.68 um q fell 12 ns into
* 0.3 VDD at ff_hot on the extraction). It stays below 2.52 um, where its
* leakage at 0.4 VDD overcame the keeper in 90 ns at ss_cold.
xm7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xm8 q ck n3 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xm9 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* q keeper
* The inverter and switches are minimum size, so they add little load on q.
* q floats while ck is low, and m8 leaks enough just below Vtn to move it by
* volts in 100 ns. The long devices with fixed gates limit the pull-up to
* about 0.7 uA at tt, below the m8 current at the first level above Vtn and
* far above it at the level below.
* The low side needs no limiter. mkn returns q to n3, so it holds q low
* through m9 while n2 is high and lets go as soon as n2 falls to raise q.
xmip qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp q qn kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp kp vss kp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp2 kp2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn q qn n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down hold
* Holds q low while pd is high, so both cells rest on rails and start from q low.
xmpd q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vesta_div2

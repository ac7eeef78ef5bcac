Design notes
============

Each note is a failure met while the circuits, benches and layout were
built, with its cause and the fix, or the state in which it was left. Runs were on schematics unless a note
names an extraction.

Receiver
--------

Minimum-width stages had no gain at ss_cold
   With 0.42 um devices ck stuck high at ss_cold and stage 1 had a gain of
   0.36 at 405 MHz. The narrow-width threshold shift and the fixed load of
   Rfb on x1 left about 0.5 uA per stage. Every width was tripled.

Unequal stage widths moved the bias point
   The narrow-width effect shifted the trip points of the DC-coupled stages
   away from the bias of stage 1, and the small-signal gain to ck fell from
   64 dB to 24 dB at ss_cold. All three stages now use the same finger widths
   and ratio, and stage 2 has an always-on copy of the power-down switch.

High-pass corner above plan with 1.5 pF
   Stage 1 has a gain of about 10 at tt, so f_hp came out at 3.4 MHz. Cc was
   raised to 2.0 pF, which keeps Rfb short and gives 2.56 MHz.

Fast-start time too short
   With the bleed device at l = 8 um, t_fs was 19 ns at tt. It was
   lengthened to 12 um, which gives 27 to 34 ns over the corners.

Gain does not rise at ss_cold
   The plan assumed that A0 rises near threshold. It measured 7.4 at ss_cold
   against 10.0 at tt, so f_hp is lowest at ss_cold and the high-pass row has
   its smallest margin at tt and ff_hot.

ck stuck low at ss_cold at 650 and 900 MHz
   At ss_cold the 300 mVpp swing at g is about seven thermal voltages, and the
   nfet and pfet of stage 1 sat at different inversion levels. When the sine
   started, the mean of x1 fell 60 to 85 mV below the trip point, Rfb needed
   about 100 ns to restore it, and the DC gain of stage 2 drove x2 to 1.4 V,
   so ck never rose. Every stage now has a 5 um pfet against a 1.26/0.3 nfet,
   which puts both at the same inversion level, and stage 1 has two such
   fingers for gain-bandwidth. The receiver's power at tt rose from 80 to
   131 uW, which misses the 150 uW stretch row for the whole IP.

Two stage-1 fingers missed the ripple aim at ss_cold
   With 25 mVpp on vdd the IP divided correctly at every ripple frequency,
   but ss_cold tolerated only 43.8 mVpp from 10 to 30 MHz against the
   50 mVpp aim (``make ripple`` at ss_cold). In that band the bias loop no
   longer follows the supply, so the ripple acts as an input offset, while
   stage 1 still has its full gain, and at 405 MHz its pole has already
   cut the gain for the signal. A third finger raises the gain at 405 MHz
   and leaves the low-frequency gain as it was. ss_cold now tolerates
   65.6 mVpp at its worst (10 and 20 MHz).

   The receiver draws 96 uA (172.8 uW) at tt, against 131.2 uW with two
   fingers, and the whole IP 213.4 uW (bench main). At ss_cold the receiver
   takes 49.2 uW and at ff_hot 573.3 uW. The standby current with pd high
   rose from 90 to 136 nA at tt (bench wake).

ck stuck high on the extraction at ss_cold and 900 MHz
   ``signoff sim signoff/vesta_core.toml core --corner ss_cold --at
   fin=900e6`` gives 29 wrong q periods with ck between 1.15 and 1.66 V.
   A copy of the core bench on the same extraction, with x1, x2 and ck
   saved, shows why over the last 20 input cycles. x1 swings from 0.54 to
   0.94 V and x2 only from 0.44 to 0.95 V, so stage 1 and stage 2 each have
   a gain near 1.3 at 900 MHz. The mean of x2 settles 50 mV under the bias
   of x1 (0.69 against 0.74 V), and the DC gain of the ck stage holds ck
   high. With a 2 mVpp input, x1 and x2 sit at 0.740 V and ck at 0.763 V,
   so the offset comes from the large signal, not from the replica switch.

   The extraction adds 15.5 fF to x1 and 7.1 fF to x2. With those wiring
   capacitors removed from the extracted netlist, x2 swings from rail to
   rail and ck from -0.04 to 1.71 V. With them halved, ck still swings from
   0.02 to 1.67 V, and at a quarter from -0.03 to 1.70 V.

   More fingers of the same ratio do not help, because each new finger adds
   as much gate and drain capacitance as current, and the fixed wiring
   stays. The finger counts below (a finger is one 5 um pfet over one
   1.26/0.3 um nfet, with its own switch or replica switch in stages 1 and
   2) were drawn with ``make layout``, extracted and run with the core bench
   at ss_cold and 900 MHz. Every one gave 29 wrong q periods.

   =======  =======  ========  ====================  =====================
   Stage 1  Stage 2  ck stage  ck over the run (V)   ck, last 20 cycles (V)
   =======  =======  ========  ====================  =====================
   3        1        1         1.15 to 1.66          1.15 to 1.66
   3        2        1         -0.02 to 1.66         1.07 to 1.65
   3        1        2         0.37 to 1.66          not probed
   3        2        2         -0.02 to 1.66         1.25 to 1.66
   3        3        3         -0.02 to 1.65         1.32 to 1.65
   4        1        1         1.02 to 1.67          not probed
   4        2        1         0.56 to 1.67          not probed
   4        2        2         0.28 to 1.67          not probed
   5        2        2         0.95 to 1.68          not probed
   =======  =======  ========  ====================  =====================

   The first row is the present sizing. The wider ranges over the whole run
   come from the start-up cycles.

   The receiver therefore keeps its sizing, and its fix is less wiring on x1
   and x2 in the layout. Even a full ck swing does not give division at
   this corner yet (see "The extracted divider needs ck edges near 40 ps at
   ss_cold" under Drawn core).

Divider
-------

mn1 to vss stalled the cell
   n3 stays charged while ck is low, so mn1 held n2 at 0.44 V against the
   precharge and the cell stopped dividing. mn1 now returns to x2, under the
   ck-gated foot m6, so it cannot fight the precharge.

Ring oscillation at a static ck of 0.6 VDD
   With VT+ at 1.02 V and n3 only at ck - Vtn, the q-high state could not
   hold against m4 at tt. mp1 was widened to 0.84 um to raise VT+, and mn1
   was widened, which the x2 return allows.

Keeper gated by n1 toggled falsely
   n1 is stale through a ck-high phase after q falls, so the keeper pulled q
   up at the next falling edge. The keeper now has its own weak inverter from
   q to qn.

Keeper too strong
   A single 0.42/4 keeper held q at 1.46 V at ck = 0.4 VDD (tt), a level at
   which q must fall within 10 ns. Long fixed-gate limiters in series now set
   the keeper current.

Late falls at the first level above Vtn
   At tt 0.4 VDD and ff_hot 0.3 VDD, m8 near threshold could not beat the
   keeper within 10 ns. m8 and m9 were widened to 1.68 um.

Long limiters stop ngspice at ss_cold
   At w = 0.42 um and l = 20 um, BSIM4 reports a non-positive Pclm at ss and
   -40 C and the run stops. The limiters use l = 8 um.

Slow evaluate edge
   ck to q1 took 471 ps at tt. With ck fully high, mp1 nearly balanced m5
   and m6, n2 stalled near 0.8 V where the wide m9 still held q low, and q
   had to reach about 1.3 V before mp1 let go. The second divider failed at
   ss_cold at 900 MHz. m7 was widened to 1.26 um, m9 narrowed to 0.42 um and
   mp1 to 0.65 um, and ck to q1 is now 241 ps at tt.

Low side of the keeper cost speed and power
   Its long limiter was charged from q on every rise, about 50 ps and 10 uW
   at 900 MHz. Without a low side, leakage let q drift up from low at ff_hot.
   The low keeper switch now returns to n3, so it holds q low through m9 and
   lets go as soon as n2 falls.

Narrower m8 failed the DC levels at ff_hot
   At 0.84 and 1.26 um, q fell 24 and 12 ns into the 0.3 VDD level, because
   m8 must also discharge the high-side limiter, which follows q down. m8
   stays at 1.68 um.

VT+ too close to its limit at ff_hot
   With mp1 at 0.55 um the nominal VT+ at ff_hot was only 2.2 sigma of
   mismatch above VDD/2 + 100 mV. mp1 is 0.65 um.

Divided by three above 920 MHz at ss_cold
   In a scratch deck of two dividers on the schematic, driven by a
   full-swing trapezoid clock with 200 ps edges, the first cut divided by
   three from 1.0 GHz at ss_cold. With q
   high, m4 alone precharges n2, and at 0.42 um it took the whole low phase
   to lift n2 to 0.94 V, so m9 could not discharge q in the next high phase.
   Doubling m4 gave 1.3 GHz, but with 3 fF added on n1, n2, n3 and q (the
   drawn wire to expect) it failed at 900 MHz, slowed by the evaluate
   against mp1. The cell was scaled by 1.5 with m4 at twice that, and now
   divides the trapezoid clock at 1.3 GHz, at 1.0 GHz with 2 fF and at
   900 MHz with 3 fF on each of those nodes, all at ss_cold.

The receiver cannot swing ck at 1.1 GHz at ss_cold
   L1 read ck_min_v and ck_max_v of range as a full swing, but both include
   the settling cycles. At 1.1 GHz at ss_cold x2 swings only from 0.48 to
   0.99 V, and ck settles to about 0.3 to 1.6 V, even when a scratch copy
   of the chain replaces the divider by 1 fF. The ck stage alone cannot restore the swing: a wider or
   shorter nfet in it only moves ck's mean, so either the precharge or the
   evaluate stalls. range at ss_cold and 1.1 GHz therefore still gives 20
   errors, and the whole IP divides up to 969 MHz there (make fmax). Stage 2
   of the receiver needs more gain-bandwidth at ss_cold.

   The third stage-1 finger, added for supply ripple, also cures this.
   ``signoff sim signoff/vesta.toml range --corner ss_cold --at fin=1.1e9
   --schematic`` now gives 0 errors, with ck settled from -0.05 to 1.75 V
   over the last 20 input cycles, and the same bench at tt and 1.2 GHz
   gives 0 errors. Stage 2 and the ck stage kept their size.

   The later changes for the extraction (m8 at 2.1 um, m9 at 0.84 um, the
   stage-2 replica at 4 um) took that margin back. ``signoff sim
   sweeps/vesta.toml fmax --corner ss_cold --schematic`` on the final sizing
   gives 1039 MHz (1062.5 MHz fails), and the same search on the extraction
   gives 664 MHz. Not mended.

Wider m8 fell late at 0.4 VDD at ss_cold
   Scaled with the rest to 2.52 um, m8 leaked enough at a static ck of
   0.4 VDD to pull q down against the keeper 87 ns into the level, a late
   transition in dclevel. m8 stays at 1.68 um.

A shorter m4 trades VT- for speed
   m4 at 1.26/0.3 um lets the whole IP divide at 1.0 GHz at ss_cold, but the
   nominal VT- margin at tt falls from 103 to 65 mV, and mismatch takes
   about 36 mV more. m4 keeps l = 0.45 um.

n1 of the second divider drifts under a static high clock
   With no input at the ff_hot_low crossing the extracted IP gives two
   output transitions (quiet bench). q1 rests high, so the second divider's
   clock stays high, and its n1 is driven by nothing while q2 is low (m2 and
   m3 are both off). A probe of that run showed n1 at 1.13 V rising to
   1.19 V and n2 held at about 1.17 V by mp1 against m5 and m6, until q2
   rose at 285 ns. Two holds were tried on the schematic
   (``signoff sim sweeps/vesta.toml quiet --corner ... --schematic``).
   A long nfet (0.42/4 um) from n1 to vss with its gate on ck removed the
   transitions, but it also pulls n1 down during the threshold bench's
   slow ramp, so n2 never fell and VT+ no longer exists. An nfet of 0.84 um
   with its gate on vss, to outweigh the pfet leakage into n1, passed at
   ff_hot_low but gave two transitions at fs_hot, where n1 still rose from
   1.45 to 1.57 V in 120 ns. Without either device the schematic passes at
   both corners, because its operating point starts the second divider in
   another state.

   The quiet bench therefore depends on the state that the operating point
   picks. The hold bench (benches/hold.sp) sets the state instead. It
   clocks one divider into q high and another into q low and then holds
   both clocks high for 2 us. On the schematic the q-low divider toggled
   within 2 us at ff_hot, fs_hot and ff_hot_low. With the leaker widened to
   2 um it still toggled at ff_hot_low, and n1 still rose to 1.33 V at
   fs_hot and 1.05 V at ff_hot. Device currents read 1 us into the hold at
   ff_hot on the schematic explain why: m2, off with its gate and source at
   VDD, leaks 2.2 nA into n1, while m3, off with q low, leaks 45 pA out of
   it. An nfet leaker would need tens of um to win, and a hold strong
   enough to win at once also acts at VT+, where m2 is barely on. An nfet
   of 0.42/1 um from n1 to x2 with its gate on n2, which latches n1 low
   against m5 while n2 is high, also pulled n1 down during the threshold
   bench's ramp, and VT+ was lost again. A hold that acts only when ck is within Vtp of VDD needs a skewed inverter pair
   on ck in each divider, which was not tried. On the extraction the hold bench gives one transition at ff_hot,
   at 1.54 us. No hold was kept, and hold_no_edges stands in
   signoff/pending. The consequence is at most one false edge on out after
   the input stops with q1 high, because the next clock edge sets n1 again.
   The leakage balance that mends it, with no added device, is in "n1 now
   held low by leakage" (Drawn core).

Divider power
-------------

The first divider's current at 405 MHz, 300 mVpp, tt, is split below by
device, from ``signoff sim sweeps/vesta.toml divpower --corner tt
--schematic`` (bench divpower, mean drain currents over 48 input cycles),
with the current sizing (m1 and m2 at 1.26 um, m4 at 1.89 um, m7 at
2.52 um). The through current of a node is the smaller of its pull-up and
pull-down currents at each instant, averaged.

==========================================  ==========  ===========
Device or path                              Current     Power
==========================================  ==========  ===========
m1 (stage 1 pull-up)                        1.95 uA     3.5 uW
m4 (precharge of n2)                        4.40 uA     7.9 uW
mp1 (Schmitt pull-up on n2)                 5.09 uA     9.2 uW
mp1 while ck is high                        4.17 uA     7.5 uW
m7 (q pull-up)                              10.05 uA    18.1 uW
mip (keeper inverter)                       0.82 uA     1.5 uW
mlp2 (keeper limiter)                       0.15 uA     0.3 uW
Sum from vdd                                22.46 uA    40.4 uW
Through current on n2 (mp1 against m5, m6)  4.53 uA     8.1 uW
Through current on q (m7 against m8, m9)    2.20 uA     4.0 uW
==========================================  ==========  ===========

The keeper costs under 2 uW, so it is not worth trimming. The fight is
mp1 against the evaluate path: 8.1 uW, a fifth of the cell, flows while ck
is high and n2 falls, until q rises and turns mp1 off. That current is what
places VT+ above VDD/2 + 100 mV, so it was kept. The sum over the devices
is 6 uW above the 34.1 uW that main's supply split gives for the same
cell. The cause was not traced, so read the table for shares.

The power of the whole IP at tt, 405 MHz, 300 mVpp, from ``signoff sim
signoff/vesta.toml main --corner tt``, is given below on the schematic
(``--schematic``) and on the extracted leaves.

=====================  ==========  ==========
Block                  Schematic   Extracted
=====================  ==========  ==========
Receiver               140.4 uW    170.7 uW
First divider          34.1 uW     61.4 uW
Second divider         14.2 uW     26.1 uW
Output driver          6.5 uW      6.5 uW
Whole IP               195.2 uW    264.8 uW
=====================  ==========  ==========

The receiver's share is set by ss_cold, where 900 MHz on the extraction had
under 2.4% of margin (``make fmax`` gave 898 MHz there), so the issue's
aim of 250 uW at tt is missed by 14.8 uW on the extraction. The drawn
wiring nearly doubles the dividers' share. With the standard-threshold
receiver of three fingers the same run gave 293.3 uW on the extraction
(receiver 201.5 uW), and the schematic sizing before the drawn core gave
185.4 uW. The first cut drew 171.9 uW.

Drawn core
----------

These notes come from ``signoff extract`` and ``signoff run
signoff/vesta_core.toml`` on the layout that ``make layout`` draws, and from
``signoff sim`` of the core bench on that extraction.

Rfb extracted as a generic poly resistor in the core
   The receiver's own GDS held the resistor marker (layer 86/20), but the
   core's GDS did not when Magic wrote the receiver as a subcell from memory,
   so Rfb extracted as res_generic_po and the core failed LVS. The script now
   writes the two leaves, reads their GDS back read-only and places them in
   the core, so the leaves' shapes are copied unchanged.

The divider divided by three at ss_cold and 405 MHz
   The first extracted divider gave q at in/3 in the core bench at ss_cold.
   Removing only the 1.9 fF between n2 and q from the extraction restored
   division, so the q-to-n2 coupling kicks the dynamic node n2 past the
   threshold of m7 and m9. The n2 and q tracks now have a grounded track
   between them, the devices sit against the channel so that the risers are
   short, and the two rows are placed together. n2 to q fell to under 1.1 fF,
   the wiring on q from 14.6 to 9.1 fF, and the core divides at 405 MHz at
   every corner.

No division at 900 MHz on the extraction
   core_divide missed at 900 MHz at tt, ss_cold and ff_hot (29 wrong
   periods, q stopped or divided by three), while the schematic core divides
   there at every corner. The first drawn core placed devices along the rows
   by a search and gave every net a channel track across the whole cell, so
   the wiring added 9.3 fF to q, 7.5 fF to n2 and 4.3 fF to ck inside the
   divider, and 19.3 fF to x1, 7.4 fF to x2 and 7.5 fF to ck inside the
   receiver. The core is now drawn by hand. Each device has a typed position,
   neighbours that share a net are joined across the gap in metal 1, and a
   track only spans the risers of its own net. In the receiver every n
   device sits under the p device that shares its gate, stage 3 sits at the
   edge that the divider abuts, and the pd delay sits away from the stages.
   In the divider the p row stands just over a channel of seven levels, and
   the two long keeper limiters lie above the vdd rail. The area fell from
   3,859 to 2,967 um2. The table gives the wiring of each net, summed over
   every extracted capacitor on it.

   ==========  ====  =================  ==========  =====
   Cell        Net   Search-based (fF)  Drawn (fF)  Ratio
   ==========  ====  =================  ==========  =====
   vesta_div2  q     9.32               7.61        0.82
   vesta_div2  n2    7.45               5.52        0.74
   vesta_div2  n1    3.05               3.29        1.08
   vesta_div2  n3    4.73               4.29        0.91
   vesta_div2  ck    4.30               4.17        0.97
   vesta_rx    x1    19.28              14.57       0.76
   vesta_rx    x2    7.36               5.12        0.70
   vesta_rx    ck    7.50               3.15        0.42
   ==========  ====  =================  ==========  =====

   Each figure includes the device's own contacts, columns and gate poly.
   An isolated 1.68 um nfet has 0.44 fF on one drain column and 0.18 fF on
   its gate, so about 2 fF of q is in its nine terminals alone. n2 to q is
   0.56 fF. ``signoff run signoff/vesta_core.toml`` on this layout now
   divides at 900 MHz at tt and ff_hot, and at every corner at 50 and
   405 MHz. ss_cold at 900 MHz still misses (29 wrong periods), so the
   receiver and divider need speed margin at ss_cold, which the layout alone
   has not given.

Long-gate contacts block metal 1 in the divider
   The generator contacts the 8 um keeper limiters (xmlp, xmlp2) along
   their whole gate, so an m1 strap from an end column runs 0.05 um past
   the end of that contact bar and fails met1.2. Their columns are reached
   in m2 instead, and their gates take vss from the grounded track through
   one m2 riser.

Rfb too close to the receiver's tap ring
   With 16 segments the resistor's top edge came within 0.48 um of the ring
   (poly.9). The ring now clears the resistor by 0.9 um.

The extracted divider needs ck edges near 40 ps at ss_cold
   A scratch deck drove the extracted vesta_div2, loaded by a second one,
   from an ideal clock source at ss_cold. The output period, in input
   cycles, is given below. At tt the same deck divides by two with 60 ps
   edges at 900 MHz and 1.1 GHz.

   ====================================  ===========  ===================
   Clock                                 Frequency    Input cycles per q
   ====================================  ===========  ===================
   Trapezoid 0 to VDD, 60 ps edges       800 MHz      2
   Trapezoid 0 to VDD, 60 ps edges       850 MHz      3
   Trapezoid 0 to VDD, 60 ps edges       900 MHz      3
   Trapezoid 0 to VDD, 50 ps edges       900 MHz      3
   Trapezoid 0 to VDD, 40 ps edges       900 MHz      2
   Trapezoid 0 to VDD, 30 ps edges       900 MHz      1.49
   Trapezoid 0 to VDD, 20 ps edges       900 MHz      2
   Sine 0 to VDD                         900 MHz      4
   ====================================  ===========  ===================

   The schematic divider in the same deck divides the sine by two at
   900 MHz and by three at 1.1 GHz, so the drawn wiring alone turns
   division at 900 MHz at ss_cold into failure. The 30 ps case toggles too
   often, which suggests coupling onto a dynamic node rather than a slow
   precharge. The extracted receiver with the wiring on x1 and x2 removed
   swings ck from -0.04 to 1.71 V, yet the core still divides by three, so
   core_divide at ss_cold and 900 MHz needs the divider's layout or sizing
   fixed as well as the receiver's wiring.

Both drawn leaves limit division at 900 MHz at ss_cold
   The core bench at ss_cold and 900 MHz (``signoff sim
   signoff/vesta_core.toml core --corner ss_cold --at fin=900e6``, final
   extraction) gives 29 wrong q periods with ck between 0.66 and 1.67 V.
   Copies of that run with edited extracted capacitors were simulated with
   ngspice directly, and q's period was read over the last cycles.

   ======================================================  ====================  =================
   Change to the extracted netlist                          ck (V)                q period (cycles)
   ======================================================  ====================  =================
   none                                                     0.66 to 1.67          no division
   x1 to x2 and x2 to ck coupling moved to vss              1.05 to 1.66          no division
   every capacitor on x1 and x2 at 0.75 of its value        0.28 to 1.67          3
   every capacitor on x1 and x2 at 0.5                      -0.02 to 1.73         3
   every capacitor on x1 and x2 removed                     -0.05 to 1.73         3
   as above, and the wiring of one divider node removed     -0.05 to 1.73         2
   ======================================================  ====================  =================

   In the last row each of n1, n2, n3, q, x2 and qn was tried alone, and
   removing the wiring of any one of them restored division by two.
   Removing x1 of the divider alone did not. With x1 and x2 of the
   receiver unwired, ck rises in 60 ps from 20% to 80%. Removing the Miller
   couplings does not help, and the receiver needs its wiring at least
   halved to swing ck. So the receiver's wiring and the divider's wiring
   both stand between the extraction and 900 MHz at ss_cold, and the
   divider is only one node's wiring short. Either fix costs current in a
   design that draws 293.3 uW of the 300 uW allowed at tt, and neither was
   made then. The low-threshold receiver below freed the current for both.

Late fall at 0.3 VDD at ff_hot on the extraction
   ``signoff sim signoff/vesta.toml dclevel --corner ff_hot`` on the
   extracted leaves gave one late transition. The divider that starts with
   q high let q fall 12 ns into the 0.3 VDD level, while the schematic fell
   within 10 ns. The 7.6 fF of drawn wire on q slows m8, which is just above
   threshold there and fights the keeper. m8 was widened from 1.68 to
   2.1 um, which the placement takes without a move. With that m8 and the
   0.84 um m9 of the next note, q falls 9.2 ns into 0.3 VDD at ff_hot,
   2.7 ns into 0.4 VDD at tt and 1.3 ns into 0.5 VDD at ss_cold on the
   extraction. At 0.4 VDD at ss_cold, the level below Vtn, the keeper still
   holds q, which sags to 1.13 V in the 100 ns. The margin at ff_hot is
   small, and a wider m8 would take it from the hold at ss_cold, where the
   schematic with the same sizing already sags to 1.04 V (and falls 5.2 ns
   into 0.3 VDD at ff_hot).

Division by three at 900 MHz at ss_cold, traced to the divider
   A copy of the core bench at ss_cold and 900 MHz was run on the
   extraction with the wiring capacitors of x1 and x2 removed, so that ck
   swings from rail to rail. The divider still divided by three. Removing
   any one of several small couplings (ck to n2, ck to q, n1 to n2, n1 to
   n3, n2 to n3, n3 to q, q to qn, n2 to q), or the grounded wiring of
   q, n2 or n1, restored division. The grounded wiring of n3, x1, x2, kp
   and qn did not, and neither did the coupling of n3 to x2. The cell is
   therefore short of speed on one path, and no single coupling is at
   fault.

   The path is the start of the q-high cycle. While ck is high with q
   high, m8 charges n3 from q to about 0.55 V. When ck falls, n1 falls at
   the same time, and n2 dips to -0.16 V, mostly through the ck-to-n2
   (0.99 fF) and n1-to-n2 (0.72 fF) couplings. m4 (1.26/0.45 um) then precharges n2 to
   only about 1.0 V by the end of the low phase, so m9 has not yet emptied
   n3. At the next rising ck edge mn1 still conducts through m6 and holds n2
   near 1.28 V, m9 is weakly on, and q falls only to 0.3 to 0.5 V in the
   high phase. Stage 1 then sees q at mid-rail, the next evaluate is late,
   and the cell slips one input cycle. A faster ck edge lengthens the full
   low phase, which probably explains the need for edges near 40 ps. The
   extra toggles with 30 ps edges were not traced.

   m9 was widened from 0.63 to 0.84 um, so that n3 empties before the ck
   edge. In the same scratch deck, m9 at 0.84 um or m4 at 1.68 um each
   restore division at 900 MHz and 1.0 GHz, but not at 1.1 GHz, where the
   divider without wiring still divides. m9 was chosen because it leaves
   VT- alone. The drawn and extracted cell with m9 at 0.84 um also divides
   by two in that deck at 900 MHz. DRC and LVS pass
   (``signoff run signoff/vesta_core.toml --only drc,lvs -j 2``).

   The rows below were rerun on the extraction with m8 at 2.1 um and m9 at
   0.84 um, at tt, ss_cold and ff_hot.

   ==============================  ==================================  ===============
   Row                             Result                              Worst corner
   ==============================  ==================================  ===============
   dc_level_immunity               0 late transitions                  every corner
   midrail_immunity                1 transition                        every corner
   vt_plus_margin                  91.1 mV (10 samples)                ff_hot
   vt_minus_margin                 91.5 mV (10 samples)                tt
   quiet_no_edges                  0 transitions                       every corner
   divide_tt (main)                0 wrong periods                     every corner
   power (main)                    293.2 uW                            tt
   divide_range at 900 MHz         0 wrong periods                     tt, ff_hot
   divide_1g2                      0 wrong periods                     tt
   min_amplitude                   201.2 mVpp (10 samples), unchanged  ss_cold
   ==============================  ==================================  ===============

   ``signoff sim signoff/vesta.toml range --corner ss_cold --at
   fin=900e6`` still gives 20 wrong periods and ``signoff sim
   signoff/vesta_core.toml core --corner ss_cold --at fin=900e6`` 29,
   because ck on the extracted receiver stays above about 0.45 V there
   after start-up (see "ck stuck high on the extraction at ss_cold and
   900 MHz"). The receiver's wiring on x1 and x2 is what is left to fix for
   that row.

Power on the extraction near the limit at tt
   ``signoff sim signoff/vesta.toml main --corner tt,ss_cold,ff_hot -j 2``
   was run on the extracted receiver and divider and again with
   ``--schematic``. At tt the whole IP draws 308.9 uW on the extraction,
   above the 300 uW limit of the specification, against 220.8 uW on the
   schematic. The first divider doubles and the receiver gains 43 uW, both
   from the drawn wiring, so resizing the receiver cannot win this back.

   ==============  ===============  ================  ==============  ===============
   Corner          Receiver, sch.   Receiver, extr.   Whole IP, sch.  Whole IP, extr.
   ==============  ===============  ================  ==============  ===============
   tt              170.2 uW         212.9 uW          220.8 uW        308.9 uW
   ss_cold         47.3 uW          70.9 uW           85.0 uW         144.2 uW
   ff_hot          571.1 uW         615.8 uW          634.2 uW        735.9 uW
   ==============  ===============  ================  ==============  ===============

   The receiver's current is 94.5 uA at tt, 29.2 uA at ss_cold and 288.4 uA
   at ff_hot on the schematic, and 118.3, 43.8 and 311.0 uA on the
   extraction.

   Those runs used the first, search-based layout. On the hand-drawn layout
   ``signoff sim signoff/vesta.toml main --corner tt`` gives 290.2 uW: the
   receiver 200.9 uW, the first divider 57.4 uW, the second 25.4 uW and the
   output driver 6.5 uW. The row is met with 10 uW to spare, against
   70 uW of planned margin. The internal nodes of both dividers switch at
   their clock's rate or half of it, so each femtofarad of wiring on n1, n2, n3 and q of
   the first divider costs up to 1.3 uW at tt.

divide_1g2 misses on the extraction at tt
   ``signoff sim signoff/vesta.toml range --corner tt --at fin=1.2e9`` on
   the extracted leaves gives 19 wrong periods, while the schematic gives
   0. A copy of that run with q1 and q2 saved shows that the first divider
   divides by three. ck swings from -0.05 to 1.89 V and rises from 20% to
   80% in 53 ps. The extracted divider in the scratch deck above divides by
   two at tt and 1.2 GHz with 40 ps and 60 ps trapezoid edges, so the cell
   has little margin for the receiver's clock edges once its wiring is drawn.

   A faster ck stage recovers this row but breaks another. With two fingers
   in stage 2 (each with its replica switch) and two in the ck stage, drawn
   and extracted, range at tt and 1.2 GHz gives 0 wrong periods. The same
   sizing gives 10 wrong periods in ripple at ss_cold (25 mVpp at 20 MHz),
   where the present sizing gives 0, and main at tt gives 251.5 uW on the
   schematic and 358.4 uW on the extraction. A half-width second finger in
   stage 2 with two ck fingers still gives 4 wrong periods at 1.2 GHz, and
   two ck fingers alone give 9. The receiver keeps its sizing, and the fix
   belongs in the divider's layout.

ck couples into x1 on the extraction
   At the ss_hot crossing the extracted receiver reads f_hp = 19.3 MHz,
   because the gain at x1 peaks at 27.4 near 60 MHz against a low-frequency
   gain of 16.7. The extraction holds 0.40 fF between ck and x1. In the rx
   bench the DC-coupled stages sit at their trip points, so ck follows x1
   with a large gain and that capacitance feeds it back in phase. Deleting
   the two capacitors from the extracted netlist and rerunning the same deck
   gives 3.5 MHz. The same peak lifted f_hp to 7 to 8.6 MHz in some
   mismatch samples at ss_cold. Stage 3 now sits 1.2 um further right, with
   a grounded m2 column between it and stage 2, and ck to x1 fell to
   0.014 fF. The rx bench on that extraction gives f_hp of 3.56 MHz at
   ss_hot, 2.84 MHz at tt, 2.45 MHz at ss_cold and 2.50 MHz at ff_hot.

min_amplitude missed at ss_cold on the extraction
   ``signoff sim signoff/vesta.toml vmin --corner ss_cold --samples 10
   -j 2`` on the extracted leaves gave 201.17 mVpp at sample 2, against
   149.6 mVpp at worst on the schematic. In that sample x2 sits at 0.888 V
   at the operating point while x1 is biased at 0.742 V, so ck rests low and
   only a large swing on x2 toggles it. The wiring on x1 and x2 then leaves
   too little gain at 405 MHz.

   To rank the fixes, the search's own trial deck for sample 2 was rerun
   at single amplitudes with edited copies of the extracted receiver. The
   table gives the wrong periods of out and the PFD stand-in. The drawn
   receiver gives 1 at 196.9 mVpp and 3 at 188.3 mVpp.

   ===============================================  ===========  ===========
   Change to the extracted receiver                 188.3 mVpp   179.7 mVpp
   ===============================================  ===========  ===========
   x1 to g capacitor (3.4 fF) removed               3            4
   Every wiring capacitor on x1 halved              0            0
   x1 to vss capacitor (3.7 fF) removed             0            not run
   x1 to top capacitor (2.7 fF) removed             3            not run
   Fast-start gate at 0.42 um                       3            not run
   ck stage nfet at 1.0 um                          1            not run
   ck stage nfet at 1.5 um                          4            not run
   Stage 2 and its replica at 0.8 times the width   16           not run
   Stage 2 and its replica at 1.2 times the width   0            not run
   Replica switch at 7 um                           5            not run
   Replica switch at 5 um                           1            3
   Replica switch at 4 um                           0            1
   ===============================================  ===========  ===========

   Removing the x1 to g capacitor alone passes 196.9 mVpp, one step of the
   search. Two layout moves were drawn and extracted. Placing x1 between
   the grounded track and pd, with g beyond pd, left x1 to g at 3.3 fF and
   raised x1 to 15.0 fF. Shortening the grounded track to stage 2 cut x1 to
   14.0 fF but raised x1 to g to 3.8 fF and still gave 3 wrong periods at
   188.3 mVpp. Most of the x1 to g coupling is therefore inside the stage-1
   devices and their risers, not between the channel tracks. A wider stage
   2 adds current, which the 10 uW left in the power row cannot take.

   The replica switch xrep2 is now 4 um instead of 6 um. It moves x2 at the
   operating point of sample 2 by 6 mV, but at 179.7 mVpp it lowers the mean
   of x2 from 0.893 to 0.825 V, where the ck stage toggles on every cycle.
   The same command then gives 136.7 to 188.3 mVpp over the 10 samples,
   with the worst at sample 6. At tt and ff_hot every sample reaches the
   floor of the search (29.3 mVpp). The other rows that the receiver moves were
   rerun on the extraction with ``signoff sim signoff/vesta.toml BENCH
   --corner tt,ss_cold,ff_hot -j 2``, only with the 4 um replica, and the
   table gives the worst corner.

   =====================  ==================================
   Row                    Result with the 4 um replica
   =====================  ==================================
   ripple_25mv            0 wrong periods at every corner
   divide_tt              0 wrong periods
   power                  290.2 uW at tt (receiver 200.9 uW)
   high_pass              7.12 MHz at ss_cold
   bias_loop_margin       93.9 deg at tt
   quiet_no_edges         0 transitions at every corner
   weak_no_short_periods  0 short periods at every corner
   wake_up                50.2 ns at ss_cold
   jitter                 1.49 ps at ss_cold
   =====================  ==================================

   ``range`` with ``--at fin=50e6`` gives 0 wrong periods at every corner
   and a ck rise of 114 ps at ff_hot. With ``--at fin=900e6`` it gives 0 at
   tt and ff_hot and still 20 at ss_cold, the pending divide_range miss.

n1 leaks under a static high clock
   ``make crossings`` on the final extraction gave 2 transitions in the
   quiet bench at ff_hot_low (ff, 1.62 V, 85 C). With no input q1 rests
   high, so the second divider's clock is high and static, and q2 rises at
   285 ns. m2 and m3 are then both off and n1 floats, so leakage lifting n1
   until m5 discharges n2 is the likely cause (n1 was not probed). The
   keeper holds q only. Not mended yet: the cell needs a
   weak hold on n1 (or on n2) for a static high clock, which adds a device
   to both the schematic and the layout script. It was later mended without an added device (n1 now held low by
   leakage).

Standard devices starved the receiver at ss_cold
   A self-biased standard inverter (5/0.15 um over 1.26/0.3 um) draws
   35.4 uA at tt and 1.0 uA at ss_cold, because at ss_cold both devices sit
   below threshold (``.op`` of the inverter with its input and output
   joined). Current sized for ss_cold therefore cost the whole power row at
   tt, and with three such fingers the IP drew 293.3 uW at tt on the
   extraction while still missing 900 MHz at ss_cold. The same inverter in
   low-threshold devices (5/0.35 um over 1.26/0.3 um) draws 96.4 uA at tt
   and 28.5 uA at ss_cold, a ratio of 3.4. Every inverter of the chain now
   uses low-threshold devices: stage 1 is two fingers of 2/0.35 um over
   0.42/0.3 um, stage 2 is two more, and the ck stage is 3/0.35 um over
   0.95/0.3 um. The power-down switches stay standard. On the schematic the
   IP divides at 1.1 GHz at ss_cold and draws 196.7 uW at tt (``signoff sim
   signoff/vesta.toml range --corner ss_cold --at fin=900e6,1.1e9
   --schematic`` and ``main --corner tt --schematic``).

   This fix was withdrawn, because the specification allows nfet_01v8 and
   pfet_01v8 only. The receiver now sets its current from a reference
   instead (Split-gate receiver).

One stage-2 finger left x2 short of the rails on the extraction
   With stage 2 as one finger, the extracted core at 900 MHz and ss_cold
   swung x2 only from 0.53 to 1.17 V, ck rose in 133 ps, and q divided by
   three (core bench, 29 wrong periods). Two stage-2 fingers with two
   replica switches swing x2 from 0.40 to 1.37 V, and ck rises in 106 ps.

The ck stage held ck high too long at ss_cold
   With a 4.5/0.35 um pMOS, and no switch in series, the ck stage tripped
   above stage 2. At 900 MHz and ss_cold ck was high for 55% of the cycle
   on the extraction, q1 was high for only 30% and reached 1.4 V, and the
   second divider missed (range, 10 wrong periods). The results of the
   same command for other ck stages were 15 wrong periods with 5.4 um,
   5 with 3.6 um, 2 with 4.5 over 1.26 um, 3 with 3.6 over 1.26 um and 0
   with 3 over 0.95 um, which was kept.

Power-on took 530 ns at ss_cold
   With the supply ramping and pd low, x1 sits at vdd and g climbs to the
   trip point only through Rfb into Cc. With Rfb at 366 um (340 kohm) the
   extracted IP gave powerup_ns = 530 at ss_cold, over the 500 ns of the
   row, because the low-threshold trip point at ss_cold is 0.85 V against
   0.74 V before. Rfb is now 244 um (about 230 kohm), which gives 303 ns
   and moves f_hp from 2.9 to 4.0 MHz at tt.

The extracted divider could not precharge n2 at 900 MHz at ss_cold
   With the new receiver swinging ck fully, the extracted core still
   divided by three at 900 MHz at ss_cold. n2 rose from 20% to 80% in
   1.1 ns, longer than a low phase, because with q high m4 (1.26/0.45 um)
   precharges n2 alone. m4 at 1.89 um gives q at the right period, but q
   then rose only to 1.22 V, loaded by its 7.9 fF of wire and the second
   divider. m7 at 2.52 um gives full swing and 0 wrong periods in the core
   bench at every corner. The worst VT- margin over the mismatch samples
   is 82.6 mV (thresholds bench on the extraction).

n1 now held low by leakage
   Under a static high clock with q low, n1 is driven by nothing, and m2
   leaked 2.2 nA into it against 45 pA out through m3 at ff_hot, so q rose
   at 1.54 us in the hold bench and at 285 ns in the quiet bench at
   ff_hot_low. Three added holds had failed (Divider section). m2 is now a
   high-threshold pMOS and m3 a low-threshold nMOS, with no device added.
   At 0.5 V on n1 and ff_hot, m2 (1.26 um) then leaks 121 pA and m3 sinks
   142 pA (``.op`` of the two devices alone). The slower m2 cost division
   at 900 MHz at ss_cold (20 wrong periods in range), so m1 and m2 are
   1.26 um. The hold bench gives 0 transitions at every corner, the quiet
   bench 0 at ff_hot_low, and the worst VT+ margin rose from 75.8 to
   112.7 mV (ff_hot), all on the extraction.

   This fix was withdrawn with the low-threshold receiver, because the
   specification allows nfet_01v8 and pfet_01v8 only. The divider now holds
   n1 with standard devices (Standard-device divider).

n1 settles near mid-rail under a clock held high for milliseconds
   The balance above holds n1 only for as long as the benches run. At DC
   the drain junction of m2 (1.3 pA at tt) outweighs the channel leakage
   of m3 (0.9 pA), and the ``.op`` of a schematic divider with ck held at
   VDD and q low puts n1 at 0.49 V at tt, 0.81 V at ss_cold and 0.44 V at
   ff_hot. n2 stays within 20 mV of VDD, held by mp1, so q does not toggle,
   but m5 then conducts 45 nA at tt, 0.36 uA at ff_hot and 2.7 uA at
   ss_cold. The wake bench at tt on the extraction starts from such an
   operating point (the second divider with q1 high and q2 low, its n1 at
   0.67 V), and reads 2.29 uA of standby current, while the schematic,
   whose operating point picks the other state, reads 38 nA. m3 at 1.26 um
   left n1 at 0.48 V at tt as well and was not kept. Holding n1 at a rail
   for an unbounded time needs a sink that outweighs the pMOS junction at
   every temperature, which was not drawn.

Split-gate receiver
-------------------

These notes come from the split-gate receiver on the schematic with
estimated wiring (``signoff sim ... --schematic``), before it was drawn.

Short loop pfets let the reference follow the corners
   With the beta multiplier's pfets at 0.15 um the loop current was 6.0,
   12.3 and 22.0 uA at ss_cold, tt and ff_hot, because the mirror ratio
   moved with drain voltage. Loop pfets of 4/1 um with a separate output
   diode brought the spread to 1.8.

Short stage-1 pfets let I1 follow x1
   At 0.15 um I1 rose 2.2 times from ss_cold to tt, because x1 (about
   0.8 V) sits away from the mirror diode's drain voltage. At 0.25 um the
   rise is 1.5 times.

Stage 2 pulled x2 up too weakly
   With 2/0.25 um pfets and a small Cc2, x2 swung only from 0.82 to
   1.67 V at 1.2 GHz. Smaller 1/0.15 um pfets behind a 32 fF Cc2 switch
   fully and keep x1's load near 7.6 fF.

x1's mean jumped when the sine started
   With eight 1/0.15 um nfets x1's mean fell 0.24 V as a 1.2 GHz sine began,
   ck took 25 ns to swing and range at 1.2 GHz had 8 wrong periods. Narrower
   nfets balance the nfet's and pfet's large-signal current: at 1.2/0.3 um
   the mean fell 0.2 V, at 0.8/0.3 um it rose 0.08 V with 1 wrong period,
   and at 0.9/0.3 um it rises 0.03 V with none.

Short nfets left ck high at rest in two of twelve samples
   With stage 1 and the replica at 0.6/0.15 um, two of twelve mismatch
   samples rested with ck high (stage 2 offsets of -77 and -22 mV, sigma
   about 60 mV). At 0.3 um length sigma is about 22 mV.

The ck stage drew crowbar current with too little offset
   With too small a stage-2 offset, x2 rested between 1.05 and 1.3 V. At
   ff_hot (|Vtp| about 0.36 V) the ck stage then drew up to 60 uA.

Standby read 376 nA at tt
   The release edge of pd fell inside the wake bench's window. The start-up
   pull-up's 8 um2 gate on pd coupled the edge into vdd, and the switches
   turned on before pd's mid crossing. The pull-up's gate now sits on vss
   behind a minimum pd switch, and the switches are driven from a delayed
   copy of pd (pdlate), which gives 11.6 nA.

A floating gp leaked toward vdd in power-down
   The plan left gp floating on Cp through power-down. After a long
   power-down gp leaked up toward vdd, and only the reference could then
   pull Cp down, which is the slow wake the plan meant to avoid. pbias is
   parked at 0 V in power-down, so gp and gp2 follow it through Rbp and R2,
   and the mirror diode pulls them up within t_fs.

Standard-device divider
-----------------------

Runs on the extraction unless a note names the schematic.

A high-skewed copy of ck could not gate the n1 hold
   A copy of ck from standard devices cannot trip much above about 0.75 V
   at ss_cold, while VT+ there is about 1.17 V, so such a hold pulled n1
   down on the slow ramp before n2 fell. The hold is gated by n1b, the
   inverse of n1, and by ck, so it is off whenever n1 is high and VT+ is
   untouched.

Shrinking the cell lost speed to its wiring
   The whole cell at 0.7 of its size met every schematic row at 43 uW and
   divided at 1.3 GHz at ss_cold on the schematic. On the extraction it drew
   88.7 uW and divided only to 900 MHz. A shorter m4 (1.47/0.35 or
   0.84/0.35 um) at the first layout let one of ten ff_hot samples toggle
   twice on the slow ramp. m7 at 2.7 to 2.9 um gave q1 full swing at
   1 GHz, but two or three of ten ff_hot samples then toggled twice, and at
   3.3 um the cell divided by three.

The channel order set most of the wiring
   The first layout's channel had eight levels, q on the top one with five
   risers from the n row, and n1b ran 4.3 um. A five-level channel with pd
   in metal 3 cut each switching net's wire by 15 to 30% (q from 8.65 to
   7.12 fF, n2 from 5.93 to 4.07 fF) and both dividers' power from 99.3 to
   91.1 uW at the same sizes. Risers of different nets closer than 0.42 um
   first shorted n1 to n1b, so the p row is placed against the n row's pins.

dclevel at ff_hot had passed by a fraction of a nanosecond
   With ck held at 0.2 VDD at ff_hot, m8 outran the 0.7 uA keeper and q
   fell over about 10 ns, 0.7 ns inside the settling window on the first
   layout and 0.2 ns outside it once q carried less wire. Keeper limiters
   of 1.5 um (3.7 uA) hold q at that level.

Where the divider's power goes
   m7 supplies 10 uA to charge q1, which carries the second divider's
   clocked gates, m4 foremost. mp1 fights m5 and m6 for 3.2 uA while ck is
   high (schematic, bench divpower at tt). Stage 2 at 0.7 of its size and
   m4 at 1.47/0.35 um brought both dividers to 82.2 uW at tt on the extraction. Below that
   (stage 2 at 0.65 or 0.6, stage 1 shrunk, m4 at 1.26/0.3 um) q1 no
   longer clocked the second divider at 1 GHz at ss_cold, and 78.9 uW, the
   one point under 80 uW, divided only to 900 MHz. 1 GHz was kept.

q toggles on a slow falling clock
   The thresholds bench now prints q's lowest level while ck falls over
   300 ns with q high. On the extraction q falls to 0 V in 4 of 10 samples
   at tt and in all 10 at ff_hot, a full false toggle, while ss_cold is
   clean. With q high, mn1 holds n2 low until m4 beats m6 at VT- (0.68 to
   0.75 V at tt, 0.75 to 0.84 V at ff_hot), which lies above m8's
   threshold. As n2 rises, m9 empties n3 while m8 still conducts, and q is
   discharged against the keeper. At ss_cold VT- (0.51 V) lies below Vtn.
   A stronger keeper, a wider m6 or mn1 and m4 up to 2 um long leave VT-
   above m8's threshold. m4 at 1.47/3.0 um still toggled some ff_hot
   samples and lost 1 GHz at ss_cold. Gating m4 from a late copy of ck held
   q at 1.0 V or more in every ff_hot sample but lost 1 GHz (19 wrong
   periods), and a faster copy toggled again, all on the schematic. The
   cell is unchanged and the row stands unmet. In the IP the receiver
   drives ck with edges of tens to hundreds of picoseconds, so only a clock
   held near VT- for a long time is exposed.

Drawn receiver
--------------

These notes come from ``make layout``, ``signoff extract
signoff/vesta_core.toml vesta_rx`` and ``signoff run
signoff/vesta_core.toml --only drc`` while the split-gate receiver was
drawn.

Rref ran into the vdd rail
   Rref was first drawn upright between Cn and the rows as two segments of
   15 um. With its contact heads the block is 19.2 um tall, so its top
   join lay on the vdd rail and LVS found a resistor from vdd to vss. Rref
   is now six segments of 5 um, and the block ends below the channel.

The degen track crossed Rref's joins
   With four segments of 7.5 um the top joins of Rref sat at the height of
   degen's track, which shorted one segment (LVS read 22.5 um of Rref
   against 30 um). Six shorter segments keep the joins 2 um below the track.

Two resistor ends met at one height
   Rbp's lowest end and Rfb's lowest end lay at the same height and were
   reached from opposite sides, so their metal 1 overlapped and joined gp to
   x1. Rfb now sits 0.42 um higher than Rbp, so every end has its own
   height.

An n and a p device at the same place need a riser each
   The fast-start gates are drawn as n and p devices one above the other.
   Their columns carry the same nets, but each column needs its own riser to
   the track. With only the n column on the gn and x1 tracks, Rfb's ends and
   Cp's plate were left on the p columns alone and LVS found gn, gp and x1
   split.

Cc2's via landed on its own plate
   The via stack from Cc2's top plate to gp2 sat 0.7 um inside the MIM's
   edge, so the via3 lay on the capacitor, joined x1 to gp2 and broke the
   capm enclosure rule. The via now drops to the second stage-2 gate,
   clear of the capacitor, and the script stops if the capacitor grows
   into it.

Shared switch rails coupled 8.8 fF into x1
   The ten stage-1 switches first fed one net, rail1, which needed its own
   track beside x1's and a riser beside every x1 riser. The extraction put
   8.8 fF between rail1 and x1, and x1 carried 32.9 fF of wiring. Each
   finger now has its own rail, joined to its switch by a bridge, gp and
   gp2 run next to the p row and pd moved away from x1's track. x1 carries
   28.7 fF. gp2's wiring fell from 17.1 to 9.4 fF when its fast-start gate,
   R2 and Cc2 moved beside stage 2.


Receiver to a capacitance budget
--------------------------------

These notes come from the receiver resized on the schematic with estimated
wiring (12 fF on x1, 5 fF on x2, 8 fF on ck and 5 fF on gp2) and then redrawn
as a compact signal block. Runs on the extraction say so.

Stage 2's offset doubled with a switch sized from the pfets' width
   With xsw2 in four fingers and 2.2 um pfets, stage 2's offset referred to
   x1 was 162, 256 and 363 mV at ss_cold, tt and ff_hot, and ck's high
   phase near vmin shrank to a quarter of the period (vmin at 900 MHz was
   175 mVpp at ss_cold). xsw2 is now three fingers, one for each diode
   current of the replica, and the pfets are 1.2 um.

The reference's mismatch set vmin at 900 MHz
   Over 10 samples at ss_cold vmin at 900 MHz spread from 141 to 223 mVpp and
   followed I1, whose spread (one sigma) was 16.9%: 14.1% from the loop,
   11.2% from xm6 against stage 1's fingers and 6.5% from xm5 against xm1
   (30 seeds). The loop devices, xm5 and xsense are four times the area at
   the same W/L, which brings I1's spread to 11.9% and the samples to 137 to
   193 mVpp on the schematic.

A cut in current cost sensitivity at once
   Rref at 32 um instead of 30 um (I1 7% lower) raised vmin at 900 MHz at
   ss_cold from 175 to 188 mVpp, and narrower stage 2 devices with it gave
   201 mVpp. Both cuts were dropped.

The generator interleaves gate contacts below 0.26 um
   A multi-finger device shorter than 0.26 um gets every second gate contact
   on the far side of its diffusion, where the columns' straps to the rail
   run, so half of stage 1's fingers and of the switch's fingers floated or
   met vdd. Stage 1's fingers and the mirror's diode are 0.26 um long and
   drawn on shared diffusion. The switches, stage 2's pfets and the ck stage
   stay 0.15 um long and are drawn as separate fingers, and the script stops
   when a multi-finger device is shorter.

A switch rail crossed the fast-start risers
   With stage 1's switch between the fast-start gates and stage 1, rail1's
   metal 2 at the far end of the columns crossed the risers from the
   fast-start gates to Rfb and Rbp and joined rail1 to gn, x1, gp and pbias,
   without a DRC error. The switch now stands left of the signal block.

Risers from the two rows met in the channel
   A riser from the p row down to a low track and one from the n row up to a
   higher track at the same x merged into one metal 2 line, which joined x1
   to x2 (through the replica's gate pin and a ck stage gate) with no DRC
   error. The layout script records every riser and stops when two of
   different nets would touch. The n row's offset under the p row and the
   columns that tie x1 and x2 to their tracks are chosen so that none does.

Cc2 and its connection cost x1 6.7 fF
   With Cc2's bottom plate on x1 and a metal 3 climb from stage 1's drains,
   the extraction put 15.9 fF of wiring on x1, and 9.2 fF without Cc2. The
   plates were swapped (top plate on x1, reached in metal 4), which moves
   the bottom plate's parasitic to gp2: x1 14.1 fF, gp2 15.0 fF. Cc2 is not
   mirrored, so its bottom-plate tap faces gp2's route. Mirrored, x1's
   metal 4 crossed that tap and shorted Cc2.

The extraction lost most of the schematic's sensitivity at 900 MHz
   The sizes above gave vmin at 900 MHz of 132, 158 and 120 mVpp at tt,
   ss_cold and ff_hot on the schematic with estimates, and 223, 236 and
   201 mVpp on the extraction, where x2 rose in 411 ps at ss_cold against
   174 ps. gp2 carries 14.5 fF of wiring against the 5 fF estimated and x2
   9.1 fF against 5 fF.

A larger Cc2 made vmin at 900 MHz worse
   Cc2 at 45 fF (R2 at 64 um) on the extraction sped x2's edges to 374 and
   217 ps at ss_cold but raised vmin at 900 MHz there from 236 to 261 mVpp.
   x2's mean settled higher under a small sine and ck was high for 23% of the
   period instead of 37%. Cc2 stays at 28 fF.

x2's mean drifted high under a small sine at ss_cold
   Over 60 cycles of a 231 mVpp sine at 900 MHz x2's swing moved from 0.13
   to 1.16 V to 0.34 to 1.51 V and ck's high share fell from 50% to 23%.
   The replica at 1.4 um instead of 1.1 um lowers stage 2's offset referred
   to x1 from 108, 162 and 220 mV to 74, 116 and 160 mV at ss_cold, tt and
   ff_hot, and vmin at 900 MHz at ss_cold fell from 236 to 218 mVpp.

Power and sensitivity traded through Rref
   With the replica at 1.4 um the receiver drew 165.9 uW at tt. Rref at 32 um
   gave 162.9 uW and 184 mVpp at 900 MHz at ss_cold, the ck stage's nfets at
   1.4 um 160.2 uW and 192.6 mVpp, and Rref at 34 um 157.4 uW and 252.7 mVpp,
   with one wrong period at 900 MHz at ss_cold that the ck stage's pfets at
   2.4 um removed (159.0 uW). Rref stays at 34 um, because the IP must stay
   under 250 uW at tt (247.8 uW), and at 32 um it drew 250.6 uW. At
   ss_cold the wrong periods that decide vmin fall in the dividers' start-up
   within the bench's 12 settling cycles, so the search is not monotone
   there (single wrong periods at 231 and 248 mVpp, none at 253 to 266 mVpp).

Stage 3 of the divider
----------------------

These notes come from the divider's extraction with the previous receiver.

A copy of ck that switches at the clock rate cost 45 uW
   m10 in series between q and m8, gated by ckc, a high-skewed copy of ck
   (two inverters, the first with a feedback pfet that lifts its rising
   trip), meets q_falling_ramp_margin at every corner over 10 samples
   (797, 708 and 887 mV at tt, ss_cold and ff_hot) and at the crossings
   ss_hot, sf_cold, sf_hot, fs_hot and ff_hot_low, with midrail, dclevel,
   hold, quiet and 900 MHz kept. The copy trips 110 to 180 mV above VT-.
   Both dividers drew 130.8 uW at tt against 82.2 uW, because ckb and ckc
   each switch about 10 fF at the clock rate (mcp2 alone 12.9 uW in the
   first divider), and the divider's other devices 7 uW more for the
   heavier q1. With m10 beside the copy and m10 and the second-stage pfet at
   1.26 um the dividers drew 127.5 uW and lost 925 MHz at ss_cold. A
   smaller first stage, or m10 or the second-stage pfet below 1.26 um, gave
   20 to 27 wrong periods at 900 MHz at ss_cold, because the copy's delay
   adds to q's fall.

A copy that falls slowly broke the second divider at 900 MHz
   A long nfet (0.42/16 um) under the second stage let ckc fall in about
   13 ns, so it only dipped at speed, and the dividers drew 118.4 uW. The
   dip was still 1.1 V at 405 MHz, and without the copy's delay q1's high
   phase shrank from about 950 to 790 ps, so the second divider stopped
   evaluating after 45 ns at 900 MHz at ss_cold (12 wrong periods).

The cure was left out of the shipped cell
   With the cure the IP would draw about 293 uW at tt against the 250 uW
   aim, so the cell is shipped without m10 and the copy, and
   q_falling_ramp_margin stands unmet in signoff/pending with these three
   attempts.



Node capacitance and power at tt
--------------------------------

This table and the power table below belong to the previous receiver (ten
stage-1 fingers, each on its own switch) and were not redone on the present
one. For the present receiver only the extracted wiring was measured:
13.8 fF on x1, 9.2 fF on x2, 6.0 fF on ck and 14.5 fF on gp2 inside
vesta_rx (``scripts/wiring.tcl`` on ``build/extracted/vesta_rx.spice``),
and main at tt on the extraction gives 159.0 uW for the receiver and
247.8 uW for the IP. The nodecap bench now names the present devices, but
it was not run.

The table gives the capacitance of each switching node of the receiver and
the first divider at tt, split by part, and its C V^2 f at 405 MHz and
300 mVpp. Gates, drains and passives come from ``signoff sim
sweeps/vesta.toml nodecap --corner tt --schematic``, which needs the
schematic because an extraction renumbers the devices. A gate counts BSIM4
cgg and its three overlaps (cgso, cgdo, cgbo). A drain or source counts its
junction (capbd or capbs), its overlap and its intrinsic cdd or css. The
bench averages these over 40 settled input cycles of the same input as bench
main. Its operating point with the input at rest, printed as ``*_rest_ff``,
is within 15% of the average except on the drains of x1 (13.6 against
18.7 fF) and n2 (5.3 against 4.1 fF), so the table uses the average.
Wiring is every extracted capacitor that touches the net, summed by ``tclsh scripts/wiring.tcl cells.spice
x1=vesta_rx:x1 x2=vesta_rx:x2 gp2=vesta_rx:gp2 ck=vesta_rx:ck+vesta_div2:ck
q1=vesta_div2:q+vesta_div2:ck n1=vesta_div2:n1 n2=vesta_div2:n2
n3=vesta_div2:n3`` on the netlist that ``signoff sim signoff/vesta.toml main
--corner tt`` leaves in its run folder after ``make layout``. ck and q1 each
take the wiring of the receiver or first divider that drives them and of the
divider that they clock.

==========  =====  ======  ========  ======  =====  =====  ======  ==========
Node        Gates  Drains  Passives  Wiring  Total  Rate   Swing   C V^2 f
            (fF)   (fF)    (fF)      (fF)    (fF)   (MHz)  (V)     (uW)
==========  =====  ======  ========  ======  =====  =====  ======  ==========
x1          3.5    18.7    18.2      33.0    73.4   405    1.56    83.2
x2          12.1   8.8     0         14.2    35.1   405    1.8     46.1
ck          7.7    10.7    0         14.0    32.3   405    1.8     42.4
q1          11.3   4.9     3.0       12.4    31.6   202.5  1.8     20.7
n1          1.5    2.2     0         4.5     8.1    202.5  1.8     5.3
n2          3.3    4.1     0         4.1     11.4   202.5  1.8     7.5
n3          1.0    3.7     0         3.2     7.9    202.5  1.17    3.4
Sum                                                                208.6
==========  =====  ======  ========  ======  =====  =====  ======  ==========

The power of a node is C VDD dV f, with dV = VDD where the node swings from
rail to rail. x1 and n3 do not, so their dV is the swing from minimum to
maximum over the 60 settled cycles of a copy of bench main's deck on the
extraction with those nets saved, run with ngspice directly (0.10 to 1.65 V on x1, -0.06 to 1.11 V on
n3, which m8 charges only to about VDD - Vtn). The schematic swings x1 by
1.74 V. The rates come from rising crossings of mid-swing in the same copy
and in the nodecap bench, which agree. n1, n2 and n3 toggle once per q1
period (202.5 MHz). n2 is precharged in every low phase of ck but is
discharged only in the high phase that follows q low, so it also makes one
full swing per two ck cycles.

x1's passives are the end of Rfb and Cc2. The resistor model places half of
Rfb's capacitance to substrate at each end, 4.2 fF at x1. The extraction
splits Rfb into 15 um segments, so less of it sits on x1 there. Cc2
(75.9 fF) loads x1 in series with the rest of gp2, which is 9.5 fF of
devices and R2's end plus 7.7 fF of wiring to nets other than x1, so it
adds 14.0 fF. q1's passive is the 3 fF route estimate cwire_q1 of
vesta_prescaler. A coupling between two switching nets is counted at face
value on both, although some pairs move in opposite directions (4.2 fF
between ck and x2, 2.6 fF between x1 and gn).

The power table sets these figures beside the standing currents with the
input at rest and the block powers of bench main. The receiver's branches
are read from the operating point of the nodecap bench on the schematic
(supply current of each branch's switches). I1 is ``i1_ua`` of ``signoff
sim signoff/vesta.toml rx --corner tt`` (with ``--schematic`` for the
schematic). The receiver's total at rest is the current of main's receiver
supply (vrx) at its operating point, and the running figures are main's
``rx_uw``, ``div1_uw``, ``div2_uw`` and ``outdrv_uw``, with and without
``--schematic``.

================================  ==========  =============  ============
Item                              Schematic   Extracted      Power, extr.
================================  ==========  =============  ============
C V^2 f of x1, x2 and ck                                     171.7 uW
C V^2 f of q1, n1, n2 and n3                                 36.9 uW
Reference, at rest                10.3 uA     not split
Stage 1 (I1), at rest             58.5 uA     49.9 uA        89.8 uW
Stage 2, at rest                  34.2 uA     not split
ck stage, at rest                 9 nA        not split
Receiver, at rest                 103.0 uA    88.1 uA        158.7 uW
Each divider, at rest             0.5 nA      0.2 to 0.5 nA  0.0 uW
Receiver, running (main)          147.0 uW    226.5 uW
First divider, running (main)     31.6 uW     57.8 uW
Second divider, running (main)    13.4 uW     24.5 uW
Output driver, running (main)     6.5 uW      6.5 uW
Whole IP, running (main)          198.5 uW    315.2 uW
================================  ==========  =============  ============

For the receiver, the node power plus the standing current gives
330.4 uW against 226.5 uW measured, 103.9 uW (46%) too much. The schematic
receiver draws 147.0 uW running against 185.5 uW at rest, which suggests
that stage 1 and stage 2 charge x1 and x2 largely out of their own bias
current, so the sum counts that charge twice. The standing current plus the
power of ck alone, which the ck stage draws from the rail with almost no
standing current, gives 201.1 uW, 25.4 uW under the measurement. That
remainder was not split further. The ck stage's through current and the
nodes that the table leaves out (gp, gn, the switch rails) are its likely
parts.

For the first divider the node power is 36.9 uW against 57.8 uW measured,
20.9 uW (36%) short, and its standing current is negligible. The table
leaves out the divider's other internal nodes (x1 between m1 and m2, n1b,
qn, nh and kp) and the through currents. ``signoff sim sweeps/vesta.toml
divpower --corner tt --schematic`` puts those at 5.5 uW on n2 and 3.2 uW
on q on the schematic.

The nodecap bench was not run on the extraction or at other corners, the
second divider and the output driver were not split by node, and the
receiver's standing current was not split by branch on the extraction. No
operating point with ck held high was run, because the transient average
replaces it. Miller multiplication of the couplings was not applied.

Benches
-------

CI overran 20 minutes on the standard-device IP
   A clean-clone ``.ci/run`` took 1248 s. The sign-off starts its runs in
   the order of the locked rows, so the model bench started at 460 s, after
   the vmin samples, and ran its 600 s of simulations one after another.
   Its ten independent parts now run three at a time, each in a subfolder
   of its own, and the model's testbench runs beside the sign-off. The same
   run then took 937 s with the same figures and parameter sets.

The first standby window reached into pd's fall
   Ending the first window at pd's mid crossing took in 0.1 ns of the
   release current: 51.9 nA at tt against 16.2 nA settled. The window now
   ends one input period before pd falls.

A window of 40.5 input periods moved the standby mean
   The sine's coupled supply current moved a 100 ns mean between 15.3 and
   17.0 nA from one window to the next. Every window is now a whole number
   of input periods.

Standby read only from the operating point missed the state running leaves
   The second review's 2294 nA came from the state that running leaves
   behind. Standby is also read after 300 ns of power-down that follows a
   run.

The frequency-step bench could not count from the phase at each output edge
   The chain delay, in input cycles, changes at every step (about 0.75
   cycles from 405 to 900 MHz at tt). Each out rise is traced back through
   q2, q1 and ck to the ck rise that caused it, and that rise's cycle is
   read from the source's phase. At ff_hot and 50 MHz ck rose only 0.009
   periods after the falling crossing, so a ck rise may lead the crossing
   by a tenth of a period.

Comparisons in control blocks redirected output
   In ngspice control blocks ``<`` and ``>`` redirect files, so the
   self-bias checks of rx and jitter never ran, and ngspice only warned that
   the result vector was missing. The sign-off run reported the warning. The
   comparisons now use ``lt``, ``gt``, ``le``, ``ge``, ``and`` and ``or``.

vmin trials wrote their data to the project root
   The command bench starts in the project's root, where wrdata wrote
   ``vmin.dat``, so the search found no data. The search now works in its
   run folder.

The mid-rail start from q1 high was judged from q1 low
   When ck ramps from low to VDD/2, n2 is precharged and m8 conducts, so q1
   falls on the ramp. That one transition came before the judged window, and
   both runs were judged with q1 low. The window now starts before the ramp,
   so the fall is counted, and the row allows it.

Preset pulses lost through a high source resistance
   midrail and dclevel drive ck through 22 kohm, the receiver's output
   resistance at tt. At ss_cold that resistance is 265 kohm, and with it the
   2 ns preset pulses were swallowed, so the start states swapped. Both
   benches still showed no late transition with 265 kohm in a run outside CI.
   Wider preset pulses are needed if the benches ever use that value.

The jitter estimate counted stage 1 only
   It divided the noise at x1 by the slew of x1. Each stage's own noise at
   its output is now taken from .noise at x1, x2 and ck, less what the
   stages before it send through (found from the input-referred spectra),
   and divided by the slew where the node crosses its bias level. The three
   parts are summed in RSS. At ss_cold stage 1 still gives most of the
   1.05 ps.

The Rfb noise check read one device by name
   An extraction renumbers devices, so the check would have found no vector
   and failed. The bench now prints every total of the x1 noise run to
   ``jitter_totals.txt``, and ``post.tcl jitter`` sums every resistor entry
   in RSS. The 50 ohm source is declared noiseless, so only the receiver's
   resistors count, and the bench fails when none makes noise.

A threshold read after the transient moved between trials
   The first check of the mismatch draw printed a device's vth after the
   transient, which depends on the last operating point and moved by a few
   uV between amplitudes. The check now prints the instance's threshold shift
   (delvto), which only the mismatch draw sets, and the spread over the six
   trials is 0.

The model's delay missed at ss_cold with the low-threshold receiver
   The first sign-off run on the low-threshold receiver gave model_delay of
   15.7% at ss_cold and 10.4% at tt and ff_hot. The in-to-ck hop now falls
   steadily from 100 to 900 MHz (1424, 898 and 632 ps at 100, 405 and
   900 MHz at ss_cold), like the phase delay of a pole near the band, while
   t_d = T0 + K / (pi f Vpp) puts nearly all of its fall below 405 MHz. The
   model now low-passes its input at F_LP, which the model bench fits to
   that hop at 100 MHz and at the high fit point, so 405 MHz is still not a
   fitted point. The same command gives 9.1% at ss_cold, 1.7% at tt and
   1.0% at ff_hot.

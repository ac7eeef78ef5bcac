Corner records
==============

These records come from runs outside CI, on the extracted vesta_rx and
vesta_div2 of the standard-device design before its receiver was resized to
a capacitance budget, with the output driver and the PFD stand-in as
schematics. The sweeps were not rerun on the resized receiver (make fmax,
make crossings, make mismatch, make ripple and make weak). The crossing
runs of the divider with the stage-3 cure, which the shipped cell does not
have, are given in doc/design_notes.rst. Each section names the command that made it.
The corners of the specification are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and cap).
Each command ran after ``make layout`` in one checkout, with JOBS=8 on
8 cores and one ngspice thread per run. The records of the earlier
low-threshold receiver were removed from this file when the IP moved to
standard devices, and the design notes keep its failures.

Highest frequency
-----------------

``make fmax`` bisects the input frequency at 300 mVpp between 0.5 and
2.0 GHz in six trials at each corner, so it resolves 23 MHz, and reports
the highest trial that divided. It took 93 s.

==========  ==========  ==========  ==========
View        tt          ss_cold     ff_hot
==========  ==========  ==========  ==========
Extracted   992 MHz     992 MHz     1016 MHz
==========  ==========  ==========  ==========

At every corner the trials at 1016 MHz (tt and ss_cold) or 1039 MHz
(ff_hot) gave 6 wrong periods, and 1062 MHz gave 11 to 14. The margin above
the band's 900 MHz is therefore 10% at ss_cold. The range bench at 1.0 GHz
at ss_cold gives 3 wrong periods, all while ck's duty settles after the
input starts (the pending row divide_1g_ss_cold). The plan's aim of
1.1 GHz at ss_cold is not reached.

Supply ripple
-------------

A sine on vdd above the bias loop's bandwidth moves the stages' trip points
against the gate levels that Cn, Cp and Cc2 hold, so it acts as an input
offset. The table gives the largest ripple on vdd at which the whole IP
still divides a 405 MHz, 300 mVpp input with no wrong output period. The
PFD stand-in is on a clean supply. Each point is a five-trial bisection
between 0 and 100 mVpp, so it resolves 3.1 mVpp, and 96.9 mVpp means that
every trial passed. A trial judges one whole ripple cycle and 20 input
periods more, or 60 input periods, whichever is longer, after 12 settling
periods. ``make ripple`` runs ``signoff sim sweeps/vesta.toml ripple_sweep
--corner tt,ss_cold,ff_hot`` and took 1260 s.

.. list-table:: Tolerated ripple (mVpp), extracted
   :header-rows: 1

   * - Ripple frequency
     - tt
     - ss_cold
     - ff_hot
   * - 1 MHz
     - 96.9
     - 96.9
     - 96.9
   * - 2 MHz
     - 96.9
     - 96.9
     - 96.9
   * - 5 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 10 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 20 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 30 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 50 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 100 MHz
     - 96.9
     - 96.9
     - 96.9

Every point meets the 50 mVpp aim. ss_cold tolerates least, 84.4 mVpp from
5 to 50 MHz.

Power-on
--------

The bench powerup ramps vdd linearly from 0 V to its full value in 1 us
while the 405 MHz, 300 mVpp input runs, and times from vdd at 90% to the
end of the last wrong output period (powerup_ns). A slower ramp lets the
bias follow the supply for longer, so 1 us is the harder case. Two
sequences were run:

* pd low throughout, the CI case of the row powerup (500 ns at most). The
  figures are those of the clean-clone CI run.
* pd held high while vdd rises (pd follows the supply) and released 100 ns
  after the ramp ends, by ``signoff sim signoff/vesta.toml powerup --corner
  tt,ss_cold,ff_hot --at pdhigh=1``. The figure includes the 200 ns from
  vdd at 90% to the release.

.. list-table:: powerup_ns, extracted
   :header-rows: 1

   * - Sequence
     - tt
     - ss_cold
     - ff_hot
   * - pd low
     - 77.5
     - 240.9
     - 8.5
   * - pd high, released 100 ns after the ramp
     - 223.5
     - 233.8
     - 218.4

With pd high the division is correct 23.5 ns after the release at tt,
33.8 ns at ss_cold and 18.4 ns at ff_hot, within the wake-up time. With pd
low at ss_cold gn climbs to its level through Rfb alone, which sets the
241 ns there.

Crossings
---------

Each block's shortest bench runs at the crossings that the supply,
temperature and process ranges allow. The corners are in
sweeps/vesta.toml.

======================  =======  ======  =======  ======================
Corner                  Process  Supply  Temp.    Passives
======================  =======  ======  =======  ======================
ss_hot                  ss       1.62 V  85 C     typical
ff_hot_low              ff       1.62 V  85 C     typical
sf_cold                 sf       1.62 V  -40 C    typical
fs_cold                 fs       1.62 V  -40 C    typical
sf_hot                  sf       1.98 V  85 C     typical
fs_hot                  fs       1.98 V  85 C     typical
ss_cold_low_rc          ss       1.62 V  -40 C    low res and cap
ff_hot_high_rc          ff       1.98 V  85 C     high res and cap
======================  =======  ======  =======  ======================

``make crossings`` runs rx, thresholds (10 mismatch samples, and 10 for
the f_hp spread of rx), midrail, dclevel, quiet and main at all eight. It
took 77 s and exited with an error, because rows are missed. Every crossing
divides in main with no wrong period, holds midrail_immunity (1
transition), quiet_no_edges (0), high_pass and bias_loop_margin. The misses
are these:

* dc_level_immunity: 1 late transition at ss_hot, sf_cold and sf_hot. In
  each, the divider that starts with q high lets q fall while ck is held at
  0.3 or 0.4 VDD and rise again at 0.6 to 0.8 VDD. It is the same path as
  the pending row q_falling_ramp_margin (n2 precharged at a level above m8's
  threshold, so m9 empties n3 while m8 conducts).
* q_falling_ramp_margin: q toggles on the slow falling ramp in all 10
  samples at ff_hot_low, sf_hot, fs_hot and ff_hot_high_rc and in 1 at
  ss_hot, as it does at tt and ff_hot.
* vt_minus_margin: -38.1 mV at fs_hot (6 of 10 samples below 0). VT- rises
  to 845 to 928 mV there, against the limit of VDD/2 - 100 mV (890 mV).
* vt_plus_margin: -0.6 mV at sf_cold and -4.8 mV at sf_hot, one sample
  each, against VDD/2 + 100 mV.
* power: 407 to 427 uW at the three crossings at 1.98 V and 85 C. Power is
  specified at tt alone, and power_150 is missed everywhere.

These misses stand in signoff/pending under keys of the project's own
(crossings:...), since CI does not run the crossings.

.. list-table:: Crossings, extracted
   :header-rows: 1

   * - Corner
     - f_hp (MHz)
     - I1 (uA)
     - Worst VT+ margin (mV)
     - Worst VT- margin (mV)
     - dclevel
     - Power (uW)
     - Delay (ps)
   * - ss_hot
     - 2.45
     - 53.8
     - 219.8
     - 15.4
     - 1
     - 270.2
     - 1945
   * - ff_hot_low
     - 2.44
     - 51.9
     - 134.1
     - 19.5
     - 0
     - 279.3
     - 1540
   * - sf_cold
     - 2.80
     - 36.5
     - -0.6
     - 226.4
     - 1
     - 231.8
     - 1616
   * - fs_cold
     - 2.68
     - 37.5
     - 302.4
     - 92.5
     - 0
     - 241.0
     - 1699
   * - sf_hot
     - 2.32
     - 60.9
     - -4.8
     - 107.4
     - 1
     - 407.2
     - 1407
   * - fs_hot
     - 2.25
     - 61.9
     - 277.4
     - -38.1
     - 0
     - 427.5
     - 1545
   * - ss_cold_low_rc
     - 3.90
     - 45.1
     - 162.4
     - 179.5
     - 0
     - 244.5
     - 1775
   * - ff_hot_high_rc
     - 1.85
     - 53.4
     - 80.6
     - 51.5
     - 0
     - 422.3
     - 1364

I1 is stage 1's current from rx with x1 held at its bias. Over the eight
crossings it spans 36.5 to 61.9 uA, and with the corners of the
specification (32.8 uA at ss_cold, 49.9 uA at tt and 71.8 uA at ff_hot in
the CI run) 32.8 to 71.8 uA, a ratio of 2.2. Its mismatch sigma is 6.9 to
8.1 uA at the crossings. f_hp over the 10 samples at each crossing stays
between 1.79 and 4.33 MHz.

Mismatch
--------

``make mismatch`` draws 100 samples at tt and at ss_cold for thresholds,
vmin and rx, and scripts/stats.tcl gives the mean, the sigma and the margin
of the mean to the limit in sigma. The aim is 3 sigma. It took 2045 s and
exited with an error, because q_falling_ramp_margin is missed at tt.

.. list-table:: 100 samples, extracted
   :header-rows: 1

   * - Row
     - Corner
     - Mean
     - Sigma
     - Worst
     - Margin
   * - min_amplitude
     - tt
     - 74.5 mVpp
     - 8.9 mVpp
     - 98.0 mVpp
     - 14.1 sigma
   * - min_amplitude
     - ss_cold
     - 75.3 mVpp
     - 12.9 mVpp
     - 106.6 mVpp
     - 9.7 sigma
   * - vt_plus_margin
     - tt
     - 257.8 mV
     - 37.0 mV
     - 154.0 mV
     - 7.0 sigma
   * - vt_plus_margin
     - ss_cold
     - 260.9 mV
     - 35.7 mV
     - 162.4 mV
     - 7.3 sigma
   * - vt_minus_margin
     - tt
     - 71.9 mV
     - 16.7 mV
     - 37.8 mV
     - 4.3 sigma
   * - vt_minus_margin
     - ss_cold
     - 186.2 mV
     - 8.6 mV
     - 163.6 mV
     - 21.7 sigma
   * - q_falling_ramp_margin
     - tt
     - -768.9 mV
     - 428.7 mV
     - -1001.1 mV
     - -1.8 sigma
   * - q_falling_ramp_margin
     - ss_cold
     - 702.3 mV
     - 0.2 mV
     - 701.9 mV
     - 3619 sigma
   * - high_pass_mismatch (f_hp)
     - tt
     - 2.451 MHz
     - 0.031 MHz
     - 2.540 MHz
     - 242 sigma
   * - high_pass_mismatch (f_hp)
     - ss_cold
     - 2.192 MHz
     - 0.109 MHz
     - 2.526 MHz
     - 72 sigma

Every row but q_falling_ramp_margin meets its limit in all 200 samples and
the 3 sigma aim. vmin_same_draw was 0 in all 200 searches, so gn's
operating point did not move between the six trials of a search. At tt q
falls on the slow falling ramp in 89 of the 100 samples, the pending row
q_falling_ramp_margin. I1 spans 35.6 to 67.1 uA at tt (sigma 7.5 uA) and
21.0 to 47.9 uA at ss_cold (sigma 6.4 uA), and the stage-1 nfet gate gn
sits at 795 to 886 mV at tt and 814 to 903 mV at ss_cold.

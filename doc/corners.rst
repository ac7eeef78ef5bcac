Corner records
==============

These records come from runs outside CI. Each section names the command
that made it and whether it ran on the schematics, with junction areas and
estimated wire capacitance, or on the extracted core. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C,
low res and cap).

Supply ripple
-------------

A sine on vdd above the bias loop's bandwidth moves the inverters' trip points
against g, which Cc holds, so it acts as an input offset that the DC-coupled
stages amplify. The table gives the largest ripple on vdd at which the whole
IP still divides a 405 MHz, 300 mVpp input with no wrong output period. The
PFD stand-in is on a clean supply.

Each point is a five-trial bisection between 0 and 100 mVpp, so it resolves
3.1 mVpp, and 96.9 mVpp means that every trial passed. A trial judges one
whole ripple cycle and 20 input periods more, or 60 input periods, whichever
is longer, after 12 settling periods. Run it with::

   make ripple

which runs ``signoff sim sweeps/vesta.toml ripple_sweep --corner
tt,ss_cold,ff_hot -j 1`` and prints one ``tolerated_mvpp_<f>mhz`` figure per
frequency.

.. list-table:: Tolerated ripple (mVpp) with the low-threshold receiver, extracted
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
     - 96.9
     - 96.9
   * - 10 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 20 MHz
     - 96.9
     - 81.3
     - 96.9
   * - 30 MHz
     - 96.9
     - 84.4
     - 96.9
   * - 50 MHz
     - 96.9
     - 93.8
     - 96.9
   * - 100 MHz
     - 96.9
     - 96.9
     - 96.9

``JOBS=1 make ripple`` on the extracted leaves of the current design gave
the table above. Every point meets the 50 mVpp aim. At tt and ff_hot every
trial passed, and ss_cold tolerates least at 20 MHz (81.3 mVpp), the
frequency of the row ripple_25mv. The tables below come from the earlier
receiver with standard-threshold devices.

.. list-table:: Tolerated ripple (mVpp) with three stage-1 fingers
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
     - 71.9
     - 96.9
   * - 10 MHz
     - 96.9
     - 65.6
     - 96.9
   * - 20 MHz
     - 96.9
     - 65.6
     - 96.9
   * - 30 MHz
     - 96.9
     - 68.8
     - 96.9
   * - 50 MHz
     - 96.9
     - 68.8
     - 96.9
   * - 100 MHz
     - 96.9
     - 75.0
     - 96.9

With that receiver every trial passed at tt and ff_hot. 10 and 20 MHz tie at ss_cold within
the resolution of the sweep. With 68.5 mVpp, 20 MHz gave 2 wrong periods and
10 and 15 MHz none (``signoff sim signoff/vesta.toml ripple --corner ss_cold
--at fripple=10e6,15e6,20e6 --at ripple=0.0685``), so 20 MHz is the worst
frequency. The row ripple_25mv holds 25 mVpp at 20 MHz at every corner in
CI.

With two stage-1 fingers the receiver tolerated less at ss_cold, and missed
the 50 mVpp aim from 10 to 30 MHz:

.. list-table:: Tolerated ripple at ss_cold (mVpp) with two stage-1 fingers
   :header-rows: 1

   * - Ripple frequency
     - 1 MHz
     - 2 MHz
     - 5 MHz
     - 10 MHz
     - 20 MHz
     - 30 MHz
     - 50 MHz
     - 100 MHz
   * - ss_cold
     - 96.9
     - 78.1
     - 50.0
     - 43.8
     - 43.8
     - 43.8
     - 50.0
     - 62.5

Power-on
--------

The bench powerup ramps vdd from 0 V to its full value in 1 us while the
405 MHz, 300 mVpp input runs, and times from vdd at 90% to the end of the
last wrong output period (powerup_ns). The ramp is linear. A slower ramp, as
most regulators give, lets the bias loop (about 4 MHz) follow the supply for
longer, so 1 us is the harder case for the bias. Two sequences were run:

* pd low throughout. The fast-start gate stays open, so g recovers through
  Rfb alone. This is the CI case of the row powerup (500 ns at most).
* pd held high while vdd rises (pd follows the supply) and released 100 ns
  after the ramp ends. The figure includes the 200 ns from vdd at 90% to
  the release, so correct division follows the release by 18.2 ns at tt,
  36.2 ns at ss_cold and 15.4 ns at ff_hot.

.. list-table:: powerup_ns with the low-threshold receiver, extracted
   :header-rows: 1

   * - Sequence
     - tt
     - ss_cold
     - ff_hot
   * - pd low
     - 161.6
     - 298.0
     - 121.8
   * - pd high, released 100 ns after the ramp
     - 228.5
     - 268.4
     - 218.4

These came from ``signoff sim signoff/vesta.toml powerup --corner
tt,ss_cold,ff_hot -j 1``, with ``--at pdhigh=1`` for the second row. With
pd high the division is correct 28.5 ns after the release at tt,
68.4 ns at ss_cold and 18.4 ns at ff_hot. With pd low, g
climbs to the trip point through Rfb alone, which sets the 298 ns at
ss_cold (doc/design_notes.rst). The earlier receiver gave the table below,
and the release times in the list above.

.. list-table:: powerup_ns with three standard-threshold stage-1 fingers
   :header-rows: 1

   * - Sequence
     - tt
     - ss_cold
     - ff_hot
   * - pd low
     - 153.8
     - 325.0
     - 123.8
   * - pd high, released 100 ns after the ramp
     - 218.2
     - 236.2
     - 215.4

The first row was made by ``signoff sim signoff/vesta.toml powerup --corner
tt,ss_cold,ff_hot -j 1``, the second by the same command with ``--at
pdhigh=1``. Each run judges 400 input periods after the ramp.

Highest frequency
-----------------

``make fmax`` bisects the input frequency at 300 mVpp between 0.5 and
2.0 GHz in six trials at tt, ss_cold and ff_hot, so it resolves 23 MHz and
reports the highest trial that divided. With the low-threshold receiver it
gave the results below.

==========  ==========  ==========  ==========  ===============================================
View        tt          ss_cold     ff_hot      Command
==========  ==========  ==========  ==========  ===============================================
Extracted   1414 MHz    898 MHz     1813 MHz    ``JOBS=1 make fmax``
Schematic   not run     1531 MHz    not run     ``signoff sim sweeps/vesta.toml fmax --corner ss_cold --schematic``
==========  ==========  ==========  ==========  ===============================================

The schematic meets the 1.1 GHz aim at ss_cold. On the extraction the
trial at 921 MHz failed at ss_cold, so the margin above 900 MHz is under
2.4%. The range bench divides at 900 MHz there with no wrong period, and at
950 and 1000 MHz it gives 23 and 19 (``signoff sim signoff/vesta.toml range
--corner ss_cold --at fin=950e6,1e9``).

With the standard-threshold receiver of three fingers the same searches
gave 1039 MHz on the schematic and 664 MHz on the extraction at ss_cold.
Earlier sizings gave 969 MHz (two stage-1 fingers) and then 1.1 GHz or more
(three fingers, before the changes to m8, m9 and the replica switch) on the
schematic at ss_cold.

Crossings
---------

Before the corners close, each block's shortest bench runs at the crossings
that the supply, temperature and process ranges allow. The corners are in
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

``make crossings`` runs rx, thresholds (10 mismatch samples), midrail,
dclevel, quiet and main at all eight and prints the table that signoff
leaves. It fails when any row is missed there. The row power is specified at
tt alone, so its misses at the crossings are not failures of the design.

Low-threshold receiver, extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``JOBS=2 make crossings`` on the extracted leaves of the current design
gave the results below. Every crossing holds midrail_immunity (1),
dc_level_immunity (0), both threshold margins over 10 samples, high_pass,
bias_loop_margin and quiet_no_edges, and main divides with no wrong
period. The target still exits with an error, because the power row misses
at sf_hot, fs_hot and ff_hot_high_rc, the three crossings at 1.98 V and
85 C. Power is specified at tt alone. At those crossings the IP draws up
to 448.7 uW (ff_hot_high_rc), against 717.5 uW with the earlier receiver.
The smallest threshold margin is
VT- at fs_hot (10.8 mV, sample 7).

.. list-table:: Low-threshold receiver at the crossings, extracted
   :header-rows: 1

   * - Corner
     - f_hp (MHz)
     - Worst VT+ margin (mV)
     - Worst VT- margin (mV)
     - quiet
     - Power (uW)
     - Delay (ps)
   * - ss_hot
     - 3.60
     - 294.9
     - 48.2
     - 0
     - 184.7
     - 2152
   * - ff_hot_low
     - 3.00
     - 183.7
     - 51.1
     - 0
     - 240.9
     - 1470
   * - sf_cold
     - 4.58
     - 95.3
     - 256.8
     - 0
     - 152.8
     - 1587
   * - fs_cold
     - 4.23
     - 353.8
     - 138.2
     - 0
     - 187.2
     - 1684
   * - sf_hot
     - 3.71
     - 76.6
     - 133.6
     - 0
     - 357.9
     - 1356
   * - fs_hot
     - 2.86
     - 297.6
     - 10.8
     - 0
     - 422.1
     - 1466
   * - ss_cold_low_rc
     - 5.28
     - 248.9
     - 213.2
     - 0
     - 147.2
     - 1889
   * - ff_hot_high_rc
     - 2.45
     - 112.7
     - 84.3
     - 0
     - 448.7
     - 1193

Standard-threshold receiver, extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``JOBS=8 make crossings`` on the extracted leaves of the earlier design,
with three standard-threshold stage-1 fingers, gave the results below. Every
crossing holds midrail_immunity (1), dc_level_immunity (0), both threshold
margins over 10 samples, high_pass and bias_loop_margin, and main divides
with no wrong period. The subsections after this one keep the earlier runs.

One case fails. At ff_hot_low (ff, 1.62 V, 85 C) the quiet bench gives 2
transitions: with no input q1 rests high, so the second divider's clock is
held high, and q2 rises at 285 ns (out follows). With the clock high and q2
low, m2 and m3 are both off and n1 floats, so leakage lifting n1 until m5
discharges n2 is the likely cause. n1 was not probed. The keeper holds q only, so a static high
clock is covered for q but not for n1. The current design holds n1 low by
leakage (doc/design_notes.rst) and passes this case.

.. list-table:: Standard-threshold receiver at the crossings, extracted
   :header-rows: 1

   * - Corner
     - f_hp (MHz)
     - Worst VT+ margin (mV)
     - Worst VT- margin (mV)
     - quiet
     - Power (uW)
     - Delay (ps)
   * - ss_hot
     - 3.59
     - 253.2
     - 58.9
     - 0
     - 200.5
     - 1983
   * - ff_hot_low
     - 2.00
     - 154.6
     - 60.4
     - 2 (missed)
     - 285.2
     - 1199
   * - sf_cold
     - 2.69
     - 63.3
     - 267.5
     - 0
     - 137.7
     - 1699
   * - fs_cold
     - 2.88
     - 304.2
     - 140.7
     - 0
     - 163.1
     - 1780
   * - sf_hot
     - 2.57
     - 53.2
     - 151.0
     - 0
     - 538.5
     - 1015
   * - fs_hot
     - 2.57
     - 275.9
     - 27.0
     - 0
     - 602.8
     - 1159
   * - ss_cold_low_rc
     - 3.64
     - 215.0
     - 220.2
     - 0
     - 133.5
     - 2160
   * - ff_hot_high_rc
     - 1.52
     - 91.1
     - 101.7
     - 0
     - 717.5
     - 870

Power is specified at tt alone, so its misses at the hot crossings are
printed but are not failures of the design.

Divider
~~~~~~~

The divider benches ran on the schematic with the 1.5 times wider cell, before m8 was widened to 2.1 um and m9 to 0.84 um for the extraction::

   signoff sim sweeps/vesta.toml thresholds midrail dclevel --schematic \
       --corner ss_hot,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_low_rc,ff_hot_high_rc

Every crossing holds midrail_immunity (1 transition at each), dc_level_immunity
(0 at each) and both threshold margins over 10 samples. The smallest margins
were VT- at fs_hot (8.4 mV, mean about 40 mV) and VT+ at sf_hot (49.3 mV).

.. list-table:: Worst threshold margins over 10 samples (mV), schematic
   :header-rows: 1

   * - Corner
     - vt_plus_margin
     - vt_minus_margin
   * - ss_hot
     - 249.8
     - 34.7
   * - ff_hot_low
     - 152.9
     - 35.4
   * - sf_cold
     - 68.7
     - 234.8
   * - fs_cold
     - 301.8
     - 112.5
   * - sf_hot
     - 49.3
     - 131.3
   * - fs_hot
     - 256.3
     - 8.4
   * - ss_cold_low_rc
     - 217.6
     - 190.8
   * - ff_hot_high_rc
     - 82.5
     - 81.2

The first-cut cell (before the 1.5 times widening) failed here. At fs_cold
one sample did not toggle on the first preset clock pulse, so the threshold
ramp started from the wrong state and found no threshold, and at fs_hot the
worst sample's VT- sat 14.7 mV above VDD/2 - 100 mV. The widening came from
the speed work and removed both.

Whole IP and receiver
~~~~~~~~~~~~~~~~~~~~~

rx, quiet and main ran on the extracted receiver and dividers::

   signoff sim sweeps/vesta.toml rx quiet main --samples 0 \
       --corner ss_hot,ff_hot_low,sf_cold,fs_cold,sf_hot,fs_hot,ss_cold_low_rc,ff_hot_high_rc

main divides with no wrong period and quiet gives no transition at every
crossing. high_pass misses at ss_hot, where f_hp reads 19.3 MHz against the
10 MHz limit. There the gain at x1 peaks at 27.4 near 60 MHz while the
low-frequency loop gain is 16.7, so the corner is read on the rising edge of
a peak that the schematic does not have. The cause is the 0.40 fF that the
extraction puts between ck and x1. ck follows x1 through the two DC-coupled
stages, which are biased at their trip points in this small-signal run, so
that coupling closes a positive loop around them. With those two capacitors
deleted from the extracted netlist, the same deck gives f_hp = 3.5 MHz with
a passband of 17.7. A grounded m2 column now stands between stage 2 and
stage 3 of the receiver, and ``signoff sim sweeps/vesta.toml rx --corner
ss_hot,tt,ss_cold,ff_hot --samples 0`` on that layout gives f_hp of
3.56, 2.84, 2.45 and 2.50 MHz. The other rows of the table were not rerun
on it.

.. list-table:: Extracted receiver and whole IP at the crossings
   :header-rows: 1

   * - Corner
     - f_hp (MHz)
     - Phase margin (deg)
     - Power at 405 MHz (uW)
     - Delay (ps)
   * - ss_hot
     - 19.3 (missed)
     - 94.8
     - 197.3
     - 1960
   * - ff_hot_low
     - 2.16
     - 95.8
     - 282.7
     - 1190
   * - sf_cold
     - 5.49
     - 95.0
     - 136.1
     - 1697
   * - fs_cold
     - 5.86
     - 94.7
     - 160.6
     - 1770
   * - sf_hot
     - 3.14
     - 94.8
     - 535.4
     - 1010
   * - fs_hot
     - 3.06
     - 94.7
     - 597.2
     - 1135
   * - ss_cold_low_rc
     - 8.95
     - 99.9
     - 131.7
     - 2161
   * - ff_hot_high_rc
     - 1.54
     - 96.0
     - 714.6
     - 864

Power is specified at tt only. The first whole-IP crossing run, on the
schematic with the first-cut cells, divided everywhere and gave f_hp from
1.6 to 3.9 MHz.

Mismatch
--------

``make mismatch`` draws 100 samples at tt and at ss_cold for thresholds,
vmin and rx, and scripts/stats.tcl gives the mean, the sigma and the margin
of the mean to the limit in sigma. The aim is 3 sigma.

``JOBS=6 make mismatch`` ran on the extracted leaves of the current
design. The margin is that of the mean to the limit, in sigma. Every
margin meets the 3 sigma aim, and every one of the 200 samples meets each
row. vmin_same_draw was 0 in all 200 searches.

.. list-table:: 100 samples with the low-threshold receiver, extracted
   :header-rows: 1

   * - Row
     - Corner
     - Mean
     - Sigma
     - Worst
     - Margin
   * - min_amplitude
     - ss_cold
     - 38.6 mVpp
     - 10.4 mVpp
     - 63.7 mVpp
     - 15.6 sigma
   * - min_amplitude
     - tt
     - 29.8 mVpp
     - 1.6 mVpp
     - 37.9 mVpp
     - 106 sigma
   * - vt_plus_margin
     - tt
     - 232.9 mV
     - 28.5 mV
     - 172.7 mV
     - 8.2 sigma
   * - vt_plus_margin
     - ss_cold
     - 273.8 mV
     - 28.8 mV
     - 211.7 mV
     - 9.5 sigma
   * - vt_minus_margin
     - tt
     - 103.9 mV
     - 12.0 mV
     - 73.9 mV
     - 8.7 sigma
   * - vt_minus_margin
     - ss_cold
     - 226.1 mV
     - 7.1 mV
     - 206.7 mV
     - 31.7 sigma
   * - high_pass_mismatch (f_hp)
     - tt
     - 4.021 MHz
     - 0.041 MHz
     - 4.141 MHz
     - 147 sigma
   * - high_pass_mismatch (f_hp)
     - ss_cold
     - 3.750 MHz
     - 0.060 MHz
     - 3.902 MHz
     - 105 sigma

The same command on the earlier design, with three standard-threshold
stage-1 fingers, gave the table below.

.. list-table:: 100 samples with the standard-threshold receiver, extracted
   :header-rows: 1

   * - Row
     - Corner
     - Mean
     - Sigma
     - Worst
     - Margin
   * - min_amplitude
     - ss_cold
     - 152.7 mVpp
     - 18.1 mVpp
     - 192.6 mVpp
     - 2.6 sigma
   * - min_amplitude
     - tt
     - 29.3 mVpp
     - 0
     - 29.3 mVpp
     - floor of the search
   * - vt_plus_margin
     - tt
     - 234.0 mV
     - 26.3 mV
     - 166.0 mV
     - 8.9 sigma
   * - vt_plus_margin
     - ss_cold
     - 274.5 mV
     - 28.6 mV
     - 202.0 mV
     - 9.6 sigma
   * - vt_minus_margin
     - tt
     - 114.3 mV
     - 11.9 mV
     - 82.1 mV
     - 9.6 sigma
   * - vt_minus_margin
     - ss_cold
     - 226.8 mV
     - 7.8 mV
     - 212.6 mV
     - 29.2 sigma
   * - high_pass_mismatch (f_hp)
     - tt
     - 2.848 MHz
     - 0.008 MHz
     - 2.861 MHz
     - 933 sigma
   * - high_pass_mismatch (f_hp)
     - ss_cold
     - 2.460 MHz
     - 0.041 MHz
     - 2.556 MHz
     - 183 sigma

With that receiver min_amplitude at ss_cold missed the 3 sigma aim: its
mean lay 2.6 sigma below the 200 mVpp limit, although every one of the 100
samples met it.
At tt every sample reaches the floor of the search (29.3 mVpp), so no sigma
can be stated there. vmin_same_draw was 0 in all 200 searches.

The runs below came before the final design.

The threshold part ran on the schematic divider::

   signoff sim sweeps/vesta.toml thresholds --corner tt,ss_cold --samples 100 --schematic

.. list-table:: Threshold margins over 100 samples, schematic
   :header-rows: 1

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
     - Margin
   * - vt_plus_margin
     - tt
     - 224.6
     - 28.3
     - 153.7
     - 7.9 sigma
   * - vt_plus_margin
     - ss_cold
     - 271.8
     - 33.2
     - 195.5
     - 8.2 sigma
   * - vt_minus_margin
     - tt
     - 102.7
     - 14.4
     - 67.6
     - 7.1 sigma
   * - vt_minus_margin
     - ss_cold
     - 197.0
     - 7.8
     - 181.2
     - 25.4 sigma

The f_hp part ran on the extracted receiver with the ck shield::

   signoff sim sweeps/vesta.toml rx --corner tt,ss_cold --samples 100

.. list-table:: f_hp over 100 samples, extracted
   :header-rows: 1

   * - Corner
     - Mean (MHz)
     - Sigma (MHz)
     - Worst (MHz)
     - Margin
   * - tt
     - 2.848
     - 0.006
     - 2.861
     - 1111 sigma
   * - ss_cold
     - 2.461
     - 0.041
     - 2.554
     - 183 sigma

Before the shield the same run gave a mean of 3.26 MHz and a sigma of
1.74 MHz at ss_cold, because some samples showed the peak described under
Crossings and read 7 to 8.6 MHz.


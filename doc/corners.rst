Corner records
==============

These records come from runs outside CI on the schematics, with junction
areas and estimated wire capacitance. The corners are tt (1.8 V, 27 C),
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

At tt and ff_hot every trial passed. 10 and 20 MHz tie at ss_cold within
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
most regulators give, lets the bias loop (about 3 MHz) follow the supply for
longer, so 1 us is the harder case for the bias. Two sequences were run:

* pd low throughout. The fast-start gate stays open, so g recovers through
  Rfb alone. This is the CI case of the row powerup (500 ns at most).
* pd held high while vdd rises (pd follows the supply) and released 100 ns
  after the ramp ends. The figure includes the 200 ns from vdd at 90% to
  the release, so correct division follows the release by 18.2 ns at tt,
  36.2 ns at ss_cold and 15.4 ns at ff_hot.

.. list-table:: powerup_ns with three stage-1 fingers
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

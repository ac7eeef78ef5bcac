Vesta prescaler datasheet
=========================

Vesta divides a sine of 50 to 900 MHz by four and delivers a CMOS clock to
the phase-frequency detector (PFD) of a synthesizer. It is hard IP in
SKY130, made for the 402 to 405 MHz implant band.

Function
--------

The input is AC-coupled through Cc into a self-biased inverter, whose
feedback resistor Rfb holds its input g at the trip point, so you can drive
in at any DC level. Two DC-coupled inverters follow and give the full-swing
clock ck. Two divide-by-2 cells (vesta_div2) in cascade give q1 and q2.
Each is a TSPC cell with a Schmitt trigger merged into its second stage, so
a slow, small or mid-rail clock gives no false edge. A two-inverter driver
(vesta_outdrv) delivers out at a quarter of the input rate.

::

                  vesta_core (drawn)
                +----------------------------------------------------------+
                | vesta_rx                                    vesta_div2   |
    in  --------|- Cc -+- inv -+- inv -- inv -- ck ---------> /2 ----------|-- q1
                |    g +- Rfb -+ x1     x2                                 |
    pd  --------|- switches, clamp, fast-start gate, delay                 |
                +----------------------------------------------------------+

    q1 --> vesta_div2 (/2) -- q2 --> vesta_outdrv -- out --> PFD clock pin

The receiver and the first divider form vesta_core, which is drawn. The
second divider and the output driver are not drawn yet and are simulated
as schematics, with estimated wire capacitance on q1, q2 and out.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Description
   * - in
     - input
     - RF input, the bottom plate of Cc
   * - pd
     - input
     - Power-down, active high, CMOS levels
   * - out
     - output
     - in/4, CMOS, for the PFD clock pin.
   * - vdd
     - supply
     -
   * - vss
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply (vdd)
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Input frequency
     - 50 to 900 MHz, sine
   * - Input amplitude
     - vmin(f) to 300 mVpp. Larger amplitudes were not simulated.
   * - Source impedance
     - 50 ohm, as in every bench
   * - Output load
     - clock pin of sky130_fd_sc_hd__dfxbp_1 and at most 10 fF of route

The figures below are given at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Electrical characteristics
--------------------------

Each figure names the run that made it:

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Run
     - Command
     - View
   * - CI
     - ``.ci/run`` on a clean clone, which runs ``signoff run`` on
       signoff/vesta.toml and signoff/vesta_core.toml
     - extracted vesta_rx and vesta_div2, with vesta_outdrv and the PFD
       flip-flop as schematics. Worst of 10 mismatch samples where the row
       draws them
   * - mismatch
     - ``JOBS=6 make mismatch``
     - extracted, 100 mismatch samples at tt and ss_cold
   * - fmax
     - ``JOBS=1 make fmax``
     - extracted
   * - model bench
     - the model bench of the CI run above, which writes
       build/signoff/vesta/spec/model
     - extracted vesta_rx and vesta_div2 at each corner as in CI, and the
       model fitted to them

Where a run gives only the worst corner of a row, the other corners are
given as a bound ("or less", "or more") from the same run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 8

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Run
   * - Division at 300 mVpp (50, 100, 200, 405, 650 and 900 MHz)
     - 50 to 900 MHz
     - 50 to 900 MHz
     - 50 to 900 MHz
     - 50 to 900 MHz
     - CI
   * - Division at 1.2 GHz, 300 mVpp (stretch)
     - no wrong period
     - not run
     - not run
     -
     - CI
   * - fmax at 300 mVpp
     - 1414 MHz
     - 898 MHz
     - 1813 MHz
     -
     - fmax
   * - vmin at 50 MHz
     - 29.3 mVpp or less (floor of the search)
     - 29.3 mVpp or less (floor of the search)
     - 29.3 mVpp or less (floor of the search)
     -
     - model bench
   * - vmin at 405 MHz, worst of 10 mismatch samples
     - 33.6 mVpp
     - 59.4 mVpp
     - 29.3 mVpp or less (floor of the search)
     - 200 mVpp or less
     - CI
   * - vmin at 900 MHz
     - 46.5 mVpp
     - 269.9 mVpp
     - 29.3 mVpp or less (floor of the search)
     -
     - model bench
   * - VT+ of the first divider, mean
     - 1232.9 mV
     - 1183.8 mV
     - not run
     -
     - mismatch
   * - VT+ above VDD/2 + 100 mV
     - 112.7 mV or more
     - 112.7 mV or more
     - 112.7 mV
     - 0 mV or more
     - CI
   * - VT- of the first divider, mean
     - 696.1 mV
     - 483.9 mV
     - not run
     -
     - mismatch
   * - VT- below VDD/2 - 100 mV
     - 82.6 mV
     - 82.6 mV or more
     - 82.6 mV or more
     - 0 mV or more
     - CI
   * - High-pass corner f_hp
     - 3.97 MHz
     - 3.62 MHz
     - 3.91 MHz
     - 10 MHz or less
     - CI
   * - Phase margin of the bias loop
     - 87.5 deg or more
     - 87.5 deg
     - 87.5 deg or more
     - 60 deg or more
     - CI
   * - Additive rms jitter at 405 MHz, 300 mVpp (estimate from .noise)
     - 1.25 ps or less
     - 1.25 ps
     - 1.25 ps or less
     - 3 ps or less
     - CI
   * - Delay from the falling crossing of in to out, 405 MHz
     - 1458 ps
     - 1894 ps
     - 1183 ps
     -
     - model bench
   * - Supply power at 405 MHz, 300 mVpp
     - 264.8 uW (147.1 uA)
     - 147.1 uW (90.8 uA)
     - 449.4 uW (227.0 uA)
     - 300 uW or less at tt
     - CI, model bench
   * - Supply current I0 at zero frequency (fit)
     - 52.0 uA
     - 16.6 uA
     - 113.0 uA
     -
     - model bench
   * - Switched capacitance C_EFF (fit)
     - 126.6 fF
     - 105.7 fF
     - 139.9 fF
     -
     - model bench
   * - Standby current, pd high
     - 2294 nA
     - 28 nA
     - 1607 nA
     -
     - CI
   * - Wake-up after pd falls
     - 67.1 ns or less
     - 67.1 ns
     - 67.1 ns or less
     - 250 ns or less
     - CI
   * - Power-on with pd low, 1 us ramp, from vdd at 90%
     - 298.0 ns or less
     - 298.0 ns
     - 298.0 ns or less
     - 500 ns or less
     - CI
   * - Wrong periods with 25 mVpp ripple at 20 MHz on vdd
     - 0
     - 0
     - 0
     - 0
     - CI
   * - Output periods shorter than four input periods, 0 to 160 mVpp
     - 0
     - 0
     - 0
     - 0
     - CI
   * - Output transitions with in held at 0 V
     - 0
     - 0
     - 0
     - 0
     - CI
   * - Divider transitions in 2 us with its clock held high
     - 0
     - 0
     - 0
     - 0
     - CI

The supply current follows I = I0 + C_EFF VDD f, where f is the input
frequency. The power at tt splits into 170.7 uW for the receiver, 61.4 uW
for the first divider, 26.1 uW for the second and 6.5 uW for the output
driver (CI, bench main). The standby current at ff_hot is the leakage of
the receiver's low-threshold devices. At tt the CI run starts the second
divider with its clock high and q low, where n1 settles near mid-rail and
m5 conducts, and the schematic, which starts in the other state, draws
38 nA. The IP tolerates 81 mVpp or more of supply ripple at every
corner from 1 to 100 MHz (``make ripple``, extracted, recorded in
doc/corners.rst, Supply ripple).

The plots are generated by ``make plots`` from the model bench's run in
build/signoff/vesta/spec/model and from build/gds/vesta_core.gds.

.. figure:: img/sensitivity.png

   Sensitivity window. The IP divides between the worst vmin over the
   three corners and 300 mVpp, the largest amplitude that any bench drives,
   from 50 to 900 MHz (model bench, extracted, no mismatch). The worst corner
   is ss_cold at 900 MHz, where vmin is 269.9 mVpp, and every corner reaches
   the floor of the search (29.3 mVpp) at 50 and 405 MHz. The curve between
   points is the model's interpolation.

.. figure:: img/vmin.png

   Minimum input amplitude against frequency at each corner (model bench,
   extracted, no mismatch). Points at 29.3 mVpp are the floor of the search,
   so vmin is that or less there.

.. figure:: img/current.png

   Supply current against input frequency at each corner, measured points
   and the fitted line I0 + C_EFF VDD f (model bench).

Power-down and wake-up
----------------------

While pd is high, the supply switches of the first inverter are open and
x1 is clamped low, so x2 is high and ck is low. out holds the level it had
when pd rose. An edge already on its way through the chain can still reach
out just after pd rises, and CI found one at tt and at ff_hot (pd_rise_edges
in the wake bench).

When pd falls, the fast-start gate ties g to x1 for a fixed delay, which
sets the bias within a few nanoseconds, and then leaves g to Rfb. The delay
is reset as soon as pd rises, so a short pd pulse also gives the full delay.
Until the wake-up time has passed, the divider may toggle on the residual
swing of ck, so out can give wrong periods. You must ignore out for the
wake-up time after you release pd. The wake-up time in the table holds
after a long power-down and after a 20 ns pulse on pd.

Power-on
--------

Hold pd high while the supply rises, and release it once vdd has settled.
With pd released 100 ns after a 1 us ramp, division was correct 18.4 to
68.4 ns after the release on the extraction (doc/corners.rst, Power-on).
CI does not run this sequence.

If pd stays low during power-on, g recovers through Rfb alone, which takes
longer. The power-on row in the table covers this case for a linear 1 us
ramp with the input running. A slower ramp lets the bias loop (about
4 MHz) follow the supply for longer, so 1 us is the harder case.

Input below vmin and no input
-----------------------------

Below vmin the output may stop or miss periods, but it gives no period
shorter than four input periods, so the PFD sees no false edge. With no
input the Schmitt-merged divider gives no output transition, at the three
corners and at the eight crossings. When the input stops while q1 is high,
the second divider's clock stays high. Its q holds for the 2 us of the hold
bench at every corner, but n1 settles near mid-rail over milliseconds of
leakage, where the divider draws up to a few uA without toggling
(doc/design_notes.rst, Drawn core). Ignore out after the input stops, as
you would
during wake-up. On the first divider's own input, a 1 MHz,
200 mVpp sine at VDD/2 gives at most one transition in two input cycles,
and DC levels from 0 to VDD in tenths give no late transition (CI, every
corner).

Layout
------

vesta_core measures 87.1 um by 34.8 um, 3,033 um2, of which vesta_rx
takes 2,609 um2 and vesta_div2 283 um2 (CI, signoff/vesta_core.toml). Cc
fills the left of the receiver, and Rfb lies in the row of poly segments
above its inverters. The divider abuts the receiver's right edge, so ck
has no route at the core level. All three cells pass DRC and LVS.

.. figure:: img/layout.png

   vesta_core as drawn, rendered from build/gds/vesta_core.gds.

Behavioural model
-----------------

A timed real-number model, model/vesta_prescaler.sv, stands for the IP in
chip simulations. Its parameters are set by one generated file per corner,
model/vesta_prescaler_<corner>.sv, which holds the module
vesta_prescaler_<corner> with the same ports. Choose a corner with
VESTA_MODEL and compile with Icarus Verilog:

.. code-block:: sh

   iverilog -g2012 -DVESTA_MODEL=vesta_prescaler_tt -o build/tb.vvp \
       model/vesta_prescaler.sv model/vesta_prescaler_tt.sv your_testbench.sv
   vvp -n build/tb.vvp

In your testbench, instantiate the module that VESTA_MODEL names:

.. code-block:: systemverilog

   real in_v, idd;
   logic pd, out;

   `VESTA_MODEL dut (.in_v(in_v), .pd(pd), .out(out), .idd(idd));

The divider input and the first divide-by-2 can be reached as
dut.model.ck (real) and dut.model.q1.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Direction
     - Description
   * - in_v
     - real
     - input
     - voltage at in (V)
   * - pd
     - logic
     - input
     - power-down, active high
   * - out
     - logic
     - output
     - in/4. Starts at 0 and is never X or Z
   * - idd
     - real
     - output
     - supply current (A)

The input passes a first-order high-pass at F_HP and a first-order low-pass
at F_LP, the receiver's pole. The divider input is ck = VDD/2 - A(f)
(in_v - mean), clipped to 0 and VDD, where the gain A(f) is set so that the
swing just reaches VT_PLUS and VT_MINUS at vmin(f) after the low-pass.
vmin(f) is interpolated linearly in log f between the three VMIN points
and held flat below 50 MHz and above 900 MHz. q1 toggles when ck rises
through VT_PLUS after it has fallen below VT_MINUS, and out toggles on
every second toggle of q1, a delay t_d = T0 + K / (pi f Vpp) later. The
model estimates f and Vpp from in_v over the last input period. idd is
I0 + C_EFF VDD f while the model runs and I_PD while pd is high. While pd
is high out holds its level, and after pd falls out stays quiet for
T_WAKE before it divides again.

F_LP is fitted to the in-to-ck hop of the transistors at the same two
frequencies as T0 and K, as the single pole whose phase delay, with the
high-pass, falls by as much as the hop does. Without it the delay of the
low-threshold receiver, which falls steadily from 100 to 900 MHz, missed the
15% limit at ss_cold (15.7%). T0 and K are fitted at 100 MHz and at a high
frequency (900 MHz, or lower where the circuit does not divide at 900 MHz)
to the transistor delay less
the model's own crossing time, so the model does not count that time
twice. The delay is summed hop by hop from the falling crossing of in, in
the transistors and in the model alike. VMIN_50M, VMIN_900M, I0 and C_EFF
are given in the electrical table. The other parameters come from the
model bench at the same corner:

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Parameter
     - Meaning
     - tt
     - ss_cold
     - ff_hot
   * - VDD
     - supply (V)
     - 1.80
     - 1.62
     - 1.98
   * - F_HP
     - high-pass corner of the input (Hz)
     - 3.970e6
     - 3.622e6
     - 3.911e6
   * - F_LP
     - pole of the receiver (Hz)
     - 181.0e6
     - 120.4e6
     - 259.9e6
   * - VT_PLUS
     - rising threshold on ck (V)
     - 1.233
     - 1.183
     - 1.221
   * - VT_MINUS
     - falling threshold on ck (V)
     - 0.696
     - 0.484
     - 0.782
   * - VMIN_405M
     - minimum amplitude at 405 MHz (Vpp)
     - 0.0293 (floor of the search)
     - 0.0293 (floor of the search)
     - 0.0293 (floor of the search)
   * - T0
     - fixed part of the delay (s)
     - 0.977e-9
     - 1.166e-9
     - 0.778e-9
   * - K
     - amplitude part of the delay (V)
     - -0.0122
     - 0.0062
     - -0.0136
   * - I_PD
     - supply current in power-down (A)
     - 2294e-9
     - 28e-9
     - 1607e-9
   * - T_WAKE
     - quiet time after pd falls (s)
     - 29.7e-9
     - 67.1e-9
     - 19.5e-9

The model's delay is compared with the transistors' at 405 MHz and
300 mVpp, a frequency that the fit does not use:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - High fit frequency
     - 900 MHz
     - 900 MHz
     - 900 MHz
     -
   * - Model delay against the transistors
     - 1432.8 ps against 1457.7 ps, 1.71%
     - 1721.0 ps against 1893.8 ps, 9.12%
     - 1171.8 ps against 1183.2 ps, 0.96%
     - within 15%

Note that the model is simpler than the circuit in the following ways:

* It divides at any frequency above 900 MHz once the amplitude reaches
  VMIN_900M, while the extracted circuit at ss_cold stops dividing
  correctly between 900 and 921 MHz.
* Where the vmin search reached its floor (29.3 mVpp), the model takes the
  floor as vmin, so it needs a little more input than the circuit.
* K is fitted slightly below zero at tt and ff_hot, and t_d is held at zero
  or more for inputs far below the fitted range.
* Its output stays quiet during T_WAKE, while the circuit can give wrong
  periods then.
* It carries no jitter, supply ripple or mismatch, and its current does not
  depend on the input amplitude.
* A step in the input's frequency or amplitude reaches the delay after one
  input period.

Unmet rows
----------

Every row of the specification and of the project is met, and
signoff/pending is empty. The stretch row for 150 uW at tt is missed
(264.8 uW), and so is the project's aim of 250 uW at tt.
Over 100 mismatch samples at ss_cold, the mean of vmin at 405 MHz lies
15.6 sigma below the 200 mVpp limit, inside the 3 sigma aim (mismatch run).

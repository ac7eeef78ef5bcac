Vesta prescaler datasheet
=========================

Vesta divides a sine of 50 to 900 MHz by four and delivers a CMOS clock to
the phase-frequency detector (PFD) of a synthesizer. It is hard IP in
SKY130, made for the 402 to 405 MHz implant band.

Function
--------

The input is AC-coupled into a split-gate inverter. Cn couples in to the
nfet gate gn, which Rfb holds at the level of the output x1, and Cp couples
in to the pfet gate gp, which a pfet mirror biases through Rbp. A
constant-gm reference sets the mirror's current, so the stage draws a set
current at every corner and you can drive in at any DC level. A replica
stage and a ck stage give the full-swing clock ck. Two divide-by-2 cells
(vesta_div2) in cascade give q1 and q2. Each is a TSPC cell with a Schmitt
trigger merged into its second stage, so a slow, small or mid-rail clock
gives no false edge. A two-inverter driver (vesta_outdrv) delivers out at a
quarter of the input rate. Every transistor is an nfet_01v8 or a pfet_01v8.

::

                  vesta_core (drawn)
                +--------------------------------------------------------------+
                | vesta_rx                                        vesta_div2   |
    in  ---+----|- Cn - gn -+                                                  |
           |    |    Rfb    +- stage 1 - x1 - stage 2 - x2 - ck stage - ck --> /2 ------|-- q1
           +----|- Cp - gp -+                                                  |
                |    Rbp - pbias - mirror - constant-gm reference              |
    pd  --------|- switches, clamp, pull-up, fast-start gates, pd delay  --> pd of /2 |
                +--------------------------------------------------------------+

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
     - RF input, the bottom plates of Cn and Cp
   * - pd
     - input
     - Power-down, active high, CMOS levels. out rests low while pd is high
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
   * - model bench
     - the model bench of the CI run above, which writes
       build/signoff/vesta/spec/model
     - extracted vesta_rx and vesta_div2 at each corner as in CI, and the
       model fitted to them
   * - sweeps
     - ``make fmax`` and ``make mismatch`` (100 samples), recorded in
       doc/corners.rst
     - extracted as in CI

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
   * - Wrong periods at 1.0 GHz, 300 mVpp
     - not run
     - 8
     - not run
     - 0 (the project's)
     - CI
   * - Highest frequency at 300 mVpp, to 23 MHz
     - 992 MHz (previous receiver)
     - 992 MHz (previous receiver)
     - 1016 MHz (previous receiver)
     - 
     - sweeps
   * - Wrong periods at 1.2 GHz, 300 mVpp (stretch)
     - 0
     - not run
     - not run
     - 0
     - CI
   * - vmin at 50 MHz
     - 29.3 mVpp or less (floor of the search)
     - 29.3 mVpp or less (floor of the search)
     - 29.3 mVpp or less (floor of the search)
     - 
     - model bench
   * - vmin at 405 MHz, worst of 10 mismatch samples
     - 76.6 mVpp
     - 89.5 mVpp
     - 68.0 mVpp
     - 200 mVpp or less
     - CI
   * - vmin at 405 MHz, worst of 100 mismatch samples
     - 98.0 mVpp (previous receiver)
     - 106.6 mVpp (previous receiver)
     - not run
     - 200 mVpp or less
     - sweeps
   * - vmin at 900 MHz
     - 184.0 mVpp
     - 252.7 mVpp
     - 171.1 mVpp
     - 
     - model bench
   * - vmin at 900 MHz, worst of 10 mismatch samples
     - 235.5 mVpp
     - 300 mVpp (no trial passed)
     - 209.8 mVpp
     - 200 mVpp or less (the project's)
     - CI
   * - VT+ of the first divider
     - 1261.3 mV
     - 1174.1 mV
     - 1281.7 mV
     - 
     - model bench
   * - VT+ above VDD/2 + 100 mV, worst of 10 samples
     - 154.0 mV
     - 162.4 mV
     - 80.6 mV
     - 0 mV or more
     - CI
   * - VT- of the first divider
     - 730.2 mV
     - 524.7 mV
     - 813.4 mV
     - 
     - model bench
   * - VT- below VDD/2 - 100 mV, worst of 10 samples
     - 47.9 mV
     - 179.5 mV
     - 51.5 mV
     - 0 mV or more
     - CI
   * - Lowest q on a 300 ns falling ramp of ck, above VDD/2 + 100 mV, worst of 10 samples
     - -1000.9 mV (q toggles)
     - 702.2 mV
     - -1090.0 mV (q toggles)
     - 0 mV or more (the project's)
     - CI
   * - High-pass corner f_hp (the nfet gate's, the higher of the two)
     - 3.13 MHz
     - 2.76 MHz
     - 3.69 MHz
     - 10 MHz or less
     - CI
   * - Stage 1 current I1
     - 33.4 uA
     - 21.2 uA
     - 48.8 uA
     - 
     - CI (bench rx)
   * - Phase margin of the bias loop
     - 86.6 deg
     - 84.9 deg
     - 87.7 deg
     - 60 deg or more
     - CI
   * - Additive rms jitter at 405 MHz, 300 mVpp (estimate from .noise)
     - 1.36 ps
     - 1.49 ps
     - 1.31 ps
     - 3 ps or less
     - CI
   * - Delay from the falling crossing of in to out, 405 MHz
     - 1403 ps
     - 1741 ps
     - 1201 ps
     - 
     - CI (bench main)
   * - Supply power at 405 MHz, 300 mVpp
     - 247.8 uW
     - 180.4 uW
     - 352.9 uW
     - 300 uW or less at tt
     - CI (bench main)
   * - Supply current I0 at zero frequency (fit)
     - 33.9 uA
     - 20.6 uA
     - 57.5 uA
     - 
     - model bench
   * - Switched capacitance C_EFF (fit)
     - 133.5 fF
     - 124.4 fF
     - 146.1 fF
     - 
     - model bench
   * - Standby current, pd high
     - 36.1 nA
     - 30.1 nA
     - 887.2 nA
     - 100 nA or less at tt (the project's)
     - CI
   * - Wake-up after pd falls
     - 20.9 ns
     - 28.7 ns
     - 18.2 ns
     - 250 ns or less
     - CI
   * - Power-on with pd low, 1 us ramp, from vdd at 90%
     - 6.2 ns
     - 140.1 ns
     - 6.0 ns
     - 500 ns or less
     - CI
   * - Wrong periods with 25 mVpp ripple at 20 MHz on vdd
     - 0
     - 0
     - 0
     - 0
     - CI
   * - Short periods with vdd stepped 50 mV in 1 ns and back
     - 0
     - 0
     - 0
     - 0
     - CI
   * - Wrong periods through steps of 405, 900, 50 and 405 MHz
     - 0
     - 2
     - 0
     - 0 (the project's)
     - CI
   * - Output periods shorter than four input periods, 10 to 120 mVpp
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
   * - Divider transitions in 50 us with its clock held high
     - 0
     - 0
     - 0
     - 0
     - CI

The supply current follows I = I0 + C_EFF VDD f, where f is the input
frequency. The power at tt splits into 159.0 uW for the receiver, 57.7 uW
for the first divider, 24.5 uW for the second and 6.5 uW for the output
driver (CI, bench main). The receiver's reference holds gm rather than
current, so I1 is 1.6 times larger at tt than at ss_cold, and Rref is set
so that the IP stays under 250 uW at tt. The standby current at ff_hot is mostly the leakage of the
receiver's power-down switches.

The plots are generated by ``make plots`` from the model bench's run in
build/signoff/vesta/spec/model and from build/gds/vesta_core.gds.

.. figure:: img/sensitivity.png

   Worst vmin over the three corners at the frequencies that the model
   bench searched (model bench, extracted, no mismatch). A triangle marks
   the floor of the search (29.3 mVpp), where vmin is that or less. No line
   joins the points, because nothing was run between them.

.. figure:: img/vmin.png

   Minimum input amplitude at each corner (model bench, extracted, no
   mismatch), with the search's floor marked as a bound.

.. figure:: img/current.png

   Supply current against input frequency at each corner, measured points
   and the fitted line I0 + C_EFF VDD f (model bench).

Power-down and wake-up
----------------------

While pd is high, the switches of the reference and of both receiver
stages are open, x1 is clamped low, x2 is pulled high so that ck rests low,
pbias is parked at 0 V and both dividers hold q low, so out rests low and
every node sits on a rail. An edge already on its way through the chain can
still reach out just after pd rises, and CI found one or two (pd_rise_edges
in the wake bench).

When pd falls, the switches close a gate delay later, and the fast-start
gates tie gn to x1 and gp and gp2 to pbias for 27 to 35 ns over the
corners, which sets the bias, and then leave them to Rfb, Rbp and R2. The
delay is reset as soon as pd rises, so a short pd pulse also gives the full
delay. Until the wake-up time has passed, the divider may toggle on the
residual swing of ck, so out can give wrong periods. You must ignore out
for the wake-up time after you release pd. The wake-up time in the table
holds after a long power-down and after a 20 ns pulse on pd.

Power-on
--------

Hold pd high while the supply rises, and release it once vdd has settled.
If pd stays low during power-on, gn recovers through Rfb alone, which takes
longer. The power-on row in the table covers this case for a linear 1 us
ramp with the input running. With pd held high during the ramp and
released 100 ns after it, division is correct 23.5 ns after the release at
tt, 33.8 ns at ss_cold and 18.4 ns at ff_hot (doc/corners.rst, extracted).

Input below vmin, frequency steps and no input
----------------------------------------------

Below vmin the output may stop or miss periods, but it gives no period
shorter than four input periods, so the PFD sees no false edge. With no
input the receiver rests with ck low and the divider gives no output
transition (CI, every corner). When the input stops while q1 is high, the
second divider's clock stays high, and the hold on its n1 keeps q2 for the
50 us of the hold bench at every corner.

A step of the input frequency from 405 to 900 MHz upsets ck's duty for
some input cycles, and the output can give wrong periods meanwhile
(2 at ss_cold and none at tt and ff_hot over the frequency-step bench). Ignore out after a large step of
the VCO, as you would during wake-up.

On the first divider's own input, a 1 MHz, 200 mVpp sine at VDD/2 gives at
most one transition in two input cycles, and DC levels from 0 to VDD in
tenths give no late transition (CI, every corner). A clock that falls
slowly through VT- while q is high can toggle the divider at tt and ff_hot,
because n2 then precharges while m8 still conducts. In the IP ck falls in
under 100 ps, so this needs a clock held near VT-.

Layout
------

vesta_core measures 6,048 um2, of which vesta_rx takes 5,414 um2 and
vesta_div2 412 um2 (CI, signoff/vesta_core.toml). Cn fills the left of the
receiver, and Cp lies over the pd delay and the reference. Rref stands
between Cn and the rows, and Rbp, Rfb and R2 lie in the row of poly
segments above the inverters, with Cc2 over Rfb. The signal block at the
receiver's right edge holds stage 1's switch, stage 1's pfet (eight
fingers on shared drains), the fast-start gates, stage 2 and the ck stage
in the p row, and stage 1's nfet in two halves around the replica, with a
dummy at each end, in the n row below. The mirror's pfets share the p row
in one orientation. The divider abuts the receiver's right edge, so ck and
pd have no route at the core level. All three cells pass DRC and LVS.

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
is high out rests low, and after pd falls out stays low for T_WAKE before
it divides again.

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
     - 3.127e6
     - 2.760e6
     - 3.693e6
   * - F_LP
     - pole of the receiver (Hz)
     - 138.1e6
     - 126.4e6
     - 138.7e6
   * - VT_PLUS
     - rising threshold on ck (V)
     - 1.261
     - 1.174
     - 1.282
   * - VT_MINUS
     - falling threshold on ck (V)
     - 0.730
     - 0.525
     - 0.813
   * - VMIN_405M
     - minimum amplitude at 405 MHz (Vpp)
     - 0.0594
     - 0.0637
     - 0.0551
   * - T0
     - fixed part of the delay (s)
     - 0.841e-9
     - 1.070e-9
     - 0.681e-9
   * - K
     - amplitude part of the delay (V)
     - -0.0098
     - -0.0066
     - -0.0098
   * - I_PD
     - supply current in power-down (A)
     - 36.1e-9
     - 30.1e-9
     - 887.2e-9
   * - T_WAKE
     - quiet time after pd falls (s)
     - 20.9e-9
     - 28.7e-9
     - 18.2e-9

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
     - 1378.6 ps against 1401.1 ps, 1.61%
     - 1632.0 ps against 1740.6 ps, 6.24%
     - 1212.5 ps against 1198.7 ps, 1.15%
     - within 15%

Note that the model is simpler than the circuit in the following ways:

* It divides at any frequency above 900 MHz once the amplitude reaches
  VMIN_900M, while the extracted circuit gives wrong periods at 1.0 GHz at
  ss_cold.
* It follows a step of the input frequency at once, while the circuit's
  ck can lose its duty for some input cycles after a step from 405 to
  900 MHz (2 wrong periods at ss_cold).
* Where the vmin search reached its floor (29.3 mVpp), the model takes the
  floor as vmin, so it needs a little more input than the circuit.
* K is fitted slightly below zero at every corner, and t_d is held at zero
  or more for inputs far below the fitted range.
* Its delay is fitted at 100 MHz and at the high frequency above, and
  checked against the transistors at 405 MHz only. At 50 MHz it is shorter
  than the circuit's at tt and ff_hot, since K is below zero and VMIN_50M is
  the search's floor, so the model's delay grows less than the transistors'
  toward 50 MHz.
* Its output stays quiet during T_WAKE, while the circuit can give wrong
  periods then.
* It carries no jitter, supply ripple or mismatch, and its current does not
  depend on the input amplitude.
* A step in the input's frequency or amplitude reaches the delay after one
  input period.

Unmet rows
----------

These rows are missed after three recorded attempts each and stand in
signoff/pending with their best figures (CI):

* vmin_900m (the project's): vmin at 900 MHz above 200 mVpp, 252.7 mVpp at
  ss_cold without mismatch, because stage 2's gate and output carry more
  wiring than the receiver's power allows it to drive.
* divide_1g_ss_cold (the project's): 8 wrong periods at 1.0 GHz at
  ss_cold, while ck's duty settles after the input starts.
* fstep_errors (the project's): 2 wrong periods at ss_cold after the step
  from 405 to 900 MHz.
* q_falling_ramp_margin (the project's): q toggles on a slow falling clock
  at tt and ff_hot. The cure in stage 3 costs about 45 uW and is not in the
  cell.

The stretch row of 150 uW at tt is missed (247.8 uW), and so are the aim of
80 uW for both dividers (82.2 uW at tt) and the receiver's wiring budget
(13.8, 9.2 and 6.0 fF on x1, x2 and ck against 12, 6 and 6 fF). Outside CI,
``make crossings`` found misses on the previous receiver at crossings of
process, supply and temperature that the specification's corners do not
hold: a late transition in dclevel at ss_hot, sf_cold and sf_hot, VT-
38 mV above its limit at fs_hot, VT+ up to 5 mV below its limit at sf_cold
and sf_hot, and q toggling on the slow falling ramp at the hot crossings.
They stand in signoff/pending, and doc/corners.rst gives each.

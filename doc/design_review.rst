Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a
failing case worked through by hand from the kit's models and Liberty, with the
fix that went into the plan and the bench or run that covers it. Nothing in
the review itself was simulated. Findings S1 to S4 come from a second reading
of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot the TSPC cell needs ck to swing from below Vtn to above
       VDD - \|Vtp\| (about 1.0 V), or n1 recharges and q1 toggles twice. A
       receiver sized for the hysteresis at ss_cold alone misses this.
     - serious
     - The receiver is sized at ff_hot for swing and at ss_cold for bandwidth,
       with DC-coupled inverters after the self-biased stage.
     - main, range and vmin print ck_min_v and ck_max_v at every corner.
   * - R2
     - At the slow passive crossing the passives raise f_hp by 1.41 and A0
       rises two to three times, so a 5 MHz target at tt reaches 10 to 17 MHz.
     - serious
     - f_hp is set near 2.5 MHz at tt.
     - rx at every corner in CI. The crossing run outside CI is still to do.
   * - R3
     - The model's comparator already waits for the input to reach vmin, so a
       delay fitted to the whole transistor delay counts that time twice.
     - serious
     - t0 and k are fitted to the transistor delay less the model's own
       crossing time.
     - The model bench fits t0 and k at 100 MHz and at 900 MHz (or 750 or
       600 MHz, printed as fit_high_mhz) and compares at 405 MHz.
   * - R4
     - At ss_cold and 900 MHz the chain delay nears the input period, so a
       delay taken from the nearest input crossing wraps.
     - serious
     - The delay is summed hop by hop from the falling crossing of in. Each
       hop pairs an edge with the latest edge of the stage before and must be
       shorter than half of its own input period, except in to ck, which may
       take one input period, because the extracted receiver takes 910 ps at
       600 MHz at ss_cold, the model bench's high fit point there.
     - main and the model bench print the hops and their sum. The hop search
       fails on a hop over its span, which tests/run.tcl checks.
   * - R5
     - With a static ck just below Vtn, q1 floats between m7 and m8 and
       drifts by 0.9 V within 55 to 300 ns.
     - serious
     - The cell holds q statically for any static ck.
     - dclevel at every corner, from q1 low and from q1 high.
   * - R6
     - For a 200 mVpp sine at VDD/2, mn1 stays off (n3 stays below
       ck - Vtn), so only mp1's rising threshold protects the cell.
     - serious
     - The hysteresis is specified by its thresholds, VT+ at least
       VDD/2 + 100 mV and VT- at most VDD/2 - 100 mV, and mp1 is sized for it.
     - midrail at every corner, and the project's rows vt_plus_margin and
       vt_minus_margin on thresholds over 10 mismatch samples at every corner.
   * - R7
     - Once the leaves are drawn, a wire at the core level would be counted
       nowhere.
     - minor
     - vesta_core holds no routing. The receiver carries ck to its edge,
       where the divider's ck pin abuts it, so every drawn wire is inside a
       leaf. Estimates stay on q1, q2 and out, which are not drawn.
     - layout/vesta_core.tcl and the cell list of signoff/vesta.toml.
   * - R8
     - With the fast-start gate closed, ck still carries 0.3 to 0.5 Vpp and
       the divider may toggle for up to 60 ns.
     - minor
     - Wake-up is counted from the end of the last wrong output period.
     - wake prints wake_ns and fast_start_edges.
   * - R9
     - At power-on with pd low the bias recovers through Rfb only, in about
       0.6 us.
     - minor
     - pd must be held high while the supply rises.
     - The project's row powerup (pd low during a 1 us ramp, 500 ns at
       most) at every corner, and the pd-high sequence in doc/corners.rst.
   * - R10
     - CI on two cores overruns before the planted faults rerun their rows.
     - minor
     - The vmin search is a bisection of six trials, and faults aim at short
       benches.
     - .ci/run prints the time of each configuration.
   * - R11
     - With no input the receiver parks ck at mid-rail, which dclevel covers
       only on a tenth of VDD.
     - minor
     - A whole-IP run holds in at 0 V through 50 ohm.
     - quiet at every corner, in the project's row quiet_no_edges.
   * - R12
     - Sizing ss_cold for the full ff_hot swing costs about 310 uW at tt.
     - serious
     - ck must pass the wider of the divider thresholds and the clocked
       devices' thresholds at each corner, and the ck load is itemised.
     - main prints power_uw with the receiver's and the first divider's
       shares.
   * - R13
     - At 15 to 60 s a trial, vmin alone costs up to three CPU hours.
     - serious
     - Every bench is bounded by counts of cycles and trials. The model
       bench runs 4 frequencies of 30 to 60 input cycles, three six-trial
       vmin searches, the threshold, rx and wake decks, and Icarus.
     - The README records the CPU time of each bench, the model bench's
       included.
   * - R14
     - A planted fault aimed at model_delay reruns the model bench at every
       corner.
     - serious
     - The fault that must move a model figure is aimed at a short row.
     - fault_receiver_model (Cc drawn at a tenth) fails high_pass. The
       model bench was run once on a copy with that patch
       (``signoff sim signoff/vesta.toml model --corner tt``, extracted):
       the model's f_hp moved from 2.85 to 19.36 MHz and VMIN_900M from
       46.5 to 59.4 mVpp. The bench then stopped with no delay_error_pct,
       because at 100 MHz the high-pass now leads the input by more than
       the model's own crossing time, so delay_tb found the hop from in to
       q1 wrapped to 9840 ps and failed, as it must.
   * - S1
     - At ff_hot and 50 MHz, 300 mVpp, a single self-biased stage gives ck a
       4.6 ns edge across the span where m2 and m8 both conduct, so q1 can
       toggle twice on one edge.
     - serious
     - Two DC-coupled inverters follow the self-biased stage and sharpen ck.
       The cell toggled twice at a 1.32 ns rise at ff_hot, and ck now rises
       in under 90 ps.
     - The project's row ck_edge_50m (600 ps at most) on range at 50 MHz at
       every corner.
   * - S2
     - A 20 ns pd pulse pulls g to a rail, but a symmetric delay stage has
       moved only partly, so the fast-start gate opens early and g recovers
       through Rfb.
     - serious
     - The pd delay is one-sided: it is reset at once when pd rises.
     - wake_up, whose bench releases pd after a long power-down and after a
       20 ns pulse. A symmetric delay was not simulated.
   * - S3
     - If reset redraws the mismatch, every vmin trial simulates other
       devices and the search can end below the sample's real minimum.
     - serious
     - Every trial of a sample runs with that sample's seed.
     - The project's row vmin_same_draw on the spread of g's operating point
       over the six trials of a search, which must be 0 in every sample.
   * - S4
     - Only one row runs on the extracted core, so a ck route drawn larger
       than its estimate, or beside g, is never judged in the binding rows.
     - serious
     - Every bench of signoff/vesta.toml runs on the extracted leaves of the
       core.
     - The bench logs of signoff/vesta.toml.

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists and waveforms and by
runs beyond its benches. Findings L11 to L15 come from a reading of the
updated plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss_cold the first divider divides by three from 920 MHz, 2% above
       the band, before the layout adds its node capacitance.
     - serious
     - The divider was widened 1.5 times with m4 twice that, which reached
       1.1 GHz at ss_cold on the schematic. The drawn core then missed
       900 MHz at ss_cold, because the standard-threshold receiver had too
       little current there. The receiver now uses low-threshold devices,
       and m4 and m7 were widened for the drawn wiring. make fmax gives
       1531 MHz on the schematic and 898 MHz on the extraction at ss_cold
       (six trials, 23 MHz resolution), and the range bench divides at
       900 MHz there.
     - make fmax at each corner, divide_range and core_divide on the
       extraction.
   * - L2
     - A sine on vdd acts as an input offset of about half its amplitude,
       which the DC-coupled stages amplify, and stops the output at ss_cold.
     - serious
     - The low-threshold receiver's stage 1 has two fingers. The IP divides
       with 25 mVpp from 1 to 100 MHz at every corner, and with 81 mVpp or
       more at ss_cold.
     - The project's row ripple_25mv at 20 MHz, and make ripple recorded in
       doc/corners.rst.
   * - L3
     - The jitter estimate counted stage 1 alone.
     - serious
     - Each stage's own noise at its switching point over its slew there,
       summed in RSS over x1, x2 and ck.
     - jitter at every corner.
   * - L4
     - Power-on with pd low was never run.
     - serious
     - A 1 us supply ramp with pd low is timed to the last wrong period, and
       the pd-high sequence is recorded.
     - The project's row powerup, and doc/corners.rst.
   * - L5
     - Nothing stated what the output does between no input and vmin. A
       short period is a false edge for the PFD.
     - serious
     - Below vmin the output may stop or miss periods, but gives no period
       shorter than four input periods.
     - The project's row weak_no_short_periods (0 to 160 mVpp in steps) at
       every corner.
   * - L6
     - Crossings and skewed corners were not run.
     - serious
     - make crossings runs each block's shortest bench and main at eight
       crossings.
     - make crossings, recorded in doc/corners.rst with its failures.
   * - L7
     - Ten samples give no stated confidence in the margins.
     - minor
     - make mismatch draws 100 samples at tt and ss_cold and states each
       margin in sigma.
     - make mismatch, recorded in doc/corners.rst.
   * - L8
     - The divider benches would keep judging the schematic divider once
       only the core was drawn.
     - serious
     - vesta_div2 is drawn as a cell of its own and listed with its layout.
     - signoff/vesta.toml, and the last line of each bench log, which names
       only vesta_outdrv and the PFD flip-flop as schematics.
   * - L9
     - The first divider drew 23 uW, part of it fight.
     - minor
     - The current was split by device. The keeper costs under 2 uW. The
       mp1 fight (8.1 uW) sets VT+ and was kept.
     - divpower in sweeps/vesta.toml, and doc/design_notes.rst.
   * - L10
     - The level of out during power-down and the edges that pd causes were
       not defined.
     - minor
     - out holds the level it had when pd rose. One edge already under way
       in the chain can still arrive.
     - wake prints pd_rise_edges and out_pd_v.
   * - L11
     - Below vmin at ff_hot ck can pass VT+ without turning m2 off, which
       would give a double toggle.
     - serious
     - The weak bench decides. It found no short period, so VT+ and VT- were
       not widened.
     - weak_no_short_periods at every corner.
   * - L12
     - A listed parent hides its children's layouts, estimated wires fail
       LVS, and figures read from one device by name fail on an extraction.
     - serious
     - The leaves alone are listed, the estimates left the drawn leaves, the
       vmin draw check reads g's bias, and the jitter bench sums every
       resistor entry's noise.
     - signoff/vesta.toml, vmin_same_draw and jitter on the extraction.
   * - L13
     - A schematic-only fault in a drawn cell is not simulated, a
       layout-only circuit fault breaks LVS, and only labelled nets can be
       probed under a fault.
     - serious
     - The layout script takes each device's size from the schematic, so a
       size fault changes both and make layout remakes the GDS. Every probed
       net is labelled in its cell.
     - fault_divider, fault_receiver_model and fault_layout.
   * - L14
     - 50 mVpp of ripple and the drive for 1.1 GHz raise the planned power
       from 180 to 220 to 260 uW.
     - serious
     - The power table is redone in doc/design_notes.rst. The low-threshold
       receiver draws 264.8 uW at tt on the extraction, inside the 300 uW
       limit and 14.8 uW over the 250 uW aim.
     - main prints power_uw and each block's share.
   * - L15
     - Ripple, power-on and amplitude sweeps at every corner would overrun
       CI.
     - minor
     - Each new bench keeps one short case in CI, and its sweep is a make
       target.
     - The time of each configuration that .ci/run prints.

Review of the second landing
----------------------------

The drawn and extracted IP with the low-threshold receiver was reviewed from
a clean-clone CI run, its netlists, layout picture and design notes, runs of
its own benches beyond their rows and cases held out on the extracted
leaves. The revised plan was then read by two further reviewers (N1 to N6).
Each finding is a failing case with its fix. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The specification asks for nfet_01v8 and pfet_01v8 throughout. The
       receiver used low-threshold devices, the divider a high-threshold m2
       and a low-threshold m3.
     - serious
     - Every transistor is an nfet_01v8 or a pfet_01v8. The receiver sets its
       current from a reference, and the divider holds n1 with standard
       devices.
     - The device-set unit test in ``make unit``, and signoff run on the new
       cells.
   * - D2
     - At ss and -40 C the standard thresholds add up to 1.67 V, above the
       1.62 V supply, so a self-biased inverter with one gate voltage draws 35
       times less than at tt.
     - serious
     - Stage 1 is a split-gate inverter. A mirror sets the pfet's current and
       the nfet self-biases through Rfb, so each gate finds its own level.
     - rx prints i1_ua at every corner, and doc/corners.rst gives its spread
       over the crossings.
   * - D3
     - range at 920 MHz at ss_cold gave 7 wrong periods on the extraction,
       and ck rose in 128 ps there.
     - serious
     - The whole IP must divide at 1.0 GHz at ss_cold on the extraction.
       It divides at 900 MHz at every corner and gives 3 wrong periods at
       1.0 GHz, all while ck's duty settles, so the row stands unmet.
     - The project's row divide_1g_ss_cold. make fmax was not rerun.
   * - D4
     - With pd high the IP drew 2294 nA at tt, because the second divider
       could rest with its clock high and n1 at mid-rail.
     - serious
     - Both dividers hold q low while pd is high, and x2 is pulled high so
       that ck rests low.
     - The project's row standby, and wake's standby_na at every corner.
   * - D5
     - The dividers drew 87.5 uW at 405 MHz at tt on the extraction, having
       been widened for slow ck edges.
     - minor
     - A denser divider layout, stage 2 at 0.7 of its size and a shorter m4
       bring both dividers to 82.2 uW at tt on the extraction. Smaller cells lost 1 GHz at
       ss_cold.
     - main prints div1_uw and div2_uw.
   * - D6
     - The sensitivity plot drew a curve through vmin at three frequencies,
       two of them at the floor of the search.
     - minor
     - The plot marks its measured points and draws floors as bounds.
     - make plots.
   * - N1
     - A replica nfet loaded by a pfet current source pulls x2 up at I/C,
       about 800 ps for the swing.
     - serious
     - Stage 2's pfet gate is AC-coupled from x1 and biased from the mirror,
       so both of its devices switch.
     - range at every corner, which prints x2's rise and fall.
   * - N2
     - With gp pulled to vdd in power-down the reference alone must recharge
       Cp, which takes 70 to 280 ns at ss_cold.
     - serious
     - gp was first left floating on Cp, but over a long power-down it leaked
       toward vdd. pbias is parked at 0 V instead, gp follows it through Rbp,
       and the fast-start gates tie gn to x1 and gp to pbias for t_fs, so
       the mirror's diode pulls gp up within 27 to 35 ns.
     - wake from a long power-down and after a short pulse, at every corner.
   * - N3
     - With x1's load itemised, 20 uA gives a gain of about 2.4 at 900 MHz at
       ss_cold, against the 5 needed.
     - serious
     - Stage 1 is sized on the itemised load and biased from a constant-gm
       reference.
     - main prints each block's share, and rx prints i1_ua.
   * - N4
     - ck and x2 alone cost about 63 uW at tt, so the receiver cannot fit
       90 uW.
     - serious
     - The power table is budgeted from each node's capacitance, 150 uW for
       the receiver and 250 uW for the IP. On the extraction the receiver
       draws 226.5 uW and the IP 315.2 uW at tt, so the power row stands
       unmet after three recorded attempts.
     - main at tt on the extraction, and the power table in
       doc/design_notes.rst.
   * - N5
     - With x1 clamped and the mirror off, x2 floats in power-down and the ck
       stage can draw about 100 uA.
     - serious
     - A pfet pulls x2 high while pd is high.
     - wake's standby_na at every corner, and make crossings.
   * - N6
     - With no input stage 2 rests where x1 rests, so ck can rest high and
       the first divider's n1 floats. A 2 us hold bench passes a drift that
       comes later.
     - serious
     - Stage 2's mirrored current is set above its replica's, so ck rests low
       with no input. Each divider holds n1 with ck high and q low, and the
       hold bench is judged after n1 has settled.
     - quiet and hold at every corner.

Review of the third landing
---------------------------

The standard-device IP was reviewed from a clean-clone CI run, its cells,
layout picture, design notes and pending list, runs of its own benches
beyond their rows, and copies of its extraction with the wiring
capacitors scaled by one half. The revised plan (the receiver's
capacitance budget, the cure of stage 3 and the divide-by-4/5 mode) was
then read once more (F1 to F6, of which F1, F2 and F5 bear on this work).
Each finding is a failing case with its fix. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - main at tt on the extraction drew 315.2 uW against the 300 uW limit
       and 198.5 uW on the schematic. x1 carried 73.4 fF, 33.0 fF of it
       wiring, and the pending reason blamed the reference and stage 2.
     - serious
     - Stage 1 became eight pfet fingers on shared drains and four nfet
       fingers, one switch per stage, and the signal block was redrawn.
       Wiring on x1 fell to 13.8 fF, and main at tt draws 247.8 uW. The
       budget of 12, 6 and 6 fF on x1, x2 and ck is not reached (13.8, 9.2
       and 6.0 fF) and stands in signoff/pending.
     - power at tt in CI; receiver:wiring_budget in signoff/pending.
   * - E2
     - vmin at 900 MHz was 248 to 257 mVpp, and 250 mVpp stopped dividing
       after 80 ns at tt and ss_cold.
     - serious
     - The capacitance repair with currents set for gain, and a project
       row vmin_900m at 200 mVpp over 10 samples. The extraction gives 184,
       253 and 171 mVpp at tt, ss_cold and ff_hot, so the row stands in
       signoff/pending after three recorded attempts.
     - vmin_900m in CI.
   * - E3
     - With q high and ck falling over 300 ns, q fell to 0 V in 4 of 10
       samples at tt and all 10 at ff_hot.
     - serious
     - m10 in series with m8, gated by a high-skewed copy of ck, meets the
       row at every corner and crossing, but costs 45 uW in the two
       dividers, which breaks the 250 uW aim. The cell is shipped without
       it and the row stands in signoff/pending with three attempts.
     - q_falling_ramp_margin over 10 samples in CI.
   * - E4
     - The power row's pending reason named neither the measured cause nor
       the levers not yet tried.
     - minor
     - Every pending reason now names its measured cause and the levers
       still open.
     - signoff/pending.
   * - F1
     - m8 gated by the copy conducts with m9 on every fast falling edge.
     - serious
     - m10 is a separate nfet gated by the copy, and m8 stays on ck. Measured
       on the extraction, it kept 900 MHz at every corner.
     - the stage-3 attempts in doc/design_notes.rst.
   * - F2
     - Currents cut in proportion to a lighter node keep gm/C and the
       250 mVpp sensitivity.
     - serious
     - The currents were set on the schematic from the gain that 900 MHz
       needs (I1 of 28, 44 and 64 uA there). On the extraction Rref was
       raised to hold 250 uW (I1 of 21, 33 and 49 uA), which costs the
       sensitivity at ss_cold.
     - vmin_900m and power in CI.
   * - F5
     - t_fs was set for I1 of 33 uA at ss_cold, and a lower I1 would leave
       Cn half charged.
     - minor
     - Cn was scaled with I1 to 1.5 pF, so Cn/I1 holds, and wake was rerun
       at ss_cold on the schematic (25.9 ns) and on the extraction
       (28.7 ns).
     - wake_up at every corner in CI.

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
     - The model is not built yet (signoff/pending).
   * - R4
     - At ss_cold and 900 MHz the chain delay nears the input period, so a
       delay taken from the nearest input crossing wraps.
     - serious
     - The delay is summed hop by hop from the falling crossing of in, each
       hop shorter than half of its own input period.
     - main prints the four hops and delay_ps. The hop search fails on a hop
       over half its period, which tests/run.tcl checks.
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
     - Estimated wire capacitance stays on ck, q1, q2 and out in the
       hierarchy files.
     - cells/vesta_core.spice and cells/vesta_prescaler.spice.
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
     - Every bench is bounded by counts of cycles and trials.
     - The README records the CPU time of each bench.
   * - R14
     - A planted fault aimed at model_delay reruns the model bench at every
       corner.
     - serious
     - The fault that must move a model figure is aimed at a short row.
     - The planted faults are not built yet (signoff/pending).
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
     - The project's row vmin_same_draw on the spread of one device's
       threshold shift over the six trials, which is 0 in every sample.
   * - S4
     - Only one row runs on the extracted core, so a ck route drawn larger
       than its estimate, or beside g, is never judged in the binding rows.
     - serious
     - The binding whole-IP rows are to run on the extracted core.
     - The layout is not built yet (signoff/pending).

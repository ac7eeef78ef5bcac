# Vesta prescaler

Vesta is a sine-input divide-by-4 prescaler, hard IP in SKY130 for the 402 to
405 MHz implant-band synthesizer of a low-power radio. Every transistor is an
nfet_01v8 or a pfet_01v8. The VCO's sine is AC-coupled into a split-gate
inverter: Cn couples it to the nfet gate gn, which Rfb self-biases from the
output x1, and Cp to the pfet gate gp, which a pfet mirror biases through Rbp.
A constant-gm reference sets the mirror's current, so each gate finds its own
level at every corner. A replica stage and a ck stage make the full-swing
clock ck, which drives two TSPC divide-by-2 cells in cascade. Each cell has a
Schmitt trigger merged into its second stage, so a slow, small or mid-rail
clock gives no false edges. A two-inverter driver delivers the quarter-rate
clock to the phase-frequency detector (PFD).

```
              vesta_core (drawn)
          +----------------------------------------------------------------+
 in  --+--| Cn -- gn --+                                                   |
       |  |     Rfb    +-- stage 1 -- x1 -- stage 2 -- x2 -- ck stage -- ck|--> vesta_div2 -- q1 --> vesta_div2 -- q2 --> vesta_outdrv -- out --> PFD
       +--| Cp -- gp --+                  (replica nfet,                   |
          |     Rbp -- pbias -- mirror     pfet via Cc2)                   |
          |              constant-gm reference                            |
 pd  -----| switches, x1 clamp, x2 pull-up, fast-start gates, pd delay     |--> pd of both dividers (q held low)
          +----------------------------------------------------------------+
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a
file. `vesta_core` and `vesta_prescaler` hold wiring only, and
`vesta_prescaler` keeps estimated wire capacitance on q1, q2 and out, which
are not drawn.

Stage 1's pfet is eight fingers on shared drains, each a copy of the
mirror's diode, and its nfet four fingers in two halves around stage 2's
replica. Each stage has one power-down switch, made of fingers of the
diode's switch, one for each diode current, so every mirror source sits at
the same drop. Stage 2's nfet is a replica of stage 1's nfet at the same
current density, so the stage trips at x1's bias, and its pfets, AC-coupled
from x1 through Cc2 and biased from the mirror through R2, carry a little
more than the replica's share. Cc2's top plate is on x1, so its bottom
plate's parasitic loads gp2 rather than x1. With no input x2 therefore rests high and ck low. While pd
is high the switches of the reference and of both stages are open, x1 is
clamped low, x2 is pulled high, pbias is parked at 0 V and both dividers
hold q low, so every node rests on a rail. When pd falls, the fast-start
gates tie gn to x1 and gp and gp2 to pbias for about 30 ns. Each divider
holds n1 low while its clock is high and n1 is low, so a clock that stops
high cannot lift n1 by leakage. Stage 3 has no guard of its own against a
slow clock, so a clock that falls slowly or stops between Vtn and VT- while
q is high can discharge q (q_falling_ramp_margin, among the missed rows
below).

The receiver and the first divider are drawn as `vesta_core` by
`layout/vesta_core.tcl`, a Magic script that places the kit's generated
devices by hand. `vesta_rx` and `vesta_div2` are cells of their own, abutted
in `vesta_core` with no routing at the core level, so ck and pd run from the
receiver's edge straight into the divider's pins. `make layout` writes the
GDS to `build/gds/`.

The core measures 6,048 um2: vesta_rx 5,414 um2 and vesta_div2 412 um2
(CI, signoff/vesta_core.toml), against 3,500 um2 planned. Cn and Cp take
most of the receiver. The signal block (stage 1, stage 2, the ck stage,
the clamp and the fast-start gates) is drawn in about 25 um at the
receiver's right edge. All three cells pass DRC and LVS, and every bench of
`signoff/vesta.toml` simulates their extraction (capacitance only), the
second divider included.

## Results

The figures below come from `signoff run` on both configurations in a
clean-clone `.ci/run` of project main fda84e3, on the extracted receiver
and dividers, with vesta_outdrv and the PFD flip-flop as schematics. The
tool labels a row "on the schematic" whenever its bench holds one of those
two. Each row is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and
cap), and over 10 mismatch samples where the row has them. The rows of
vmin_900m come from the next clean-clone run (8846e58), which drew its
samples at every corner, and gave every other figure unchanged.
`signoff/vesta_core.toml` ends SIGNOFF PASS. `signoff/vesta.toml` ends
SIGNOFF OPEN: the rows that are missed stand in `signoff/pending` with their
best figures.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| divide_tt: wrong output periods, 405 MHz, 300 mVpp | 0 | 0 | tt |
| divide_range: wrong output periods, 50 to 900 MHz, 300 mVpp | 0 | 0 | every corner and frequency |
| midrail_immunity: most transitions in two input cycles | 1 or fewer | 1 | every corner |
| dc_level_immunity: late transitions | 0 | 0 | every corner |
| min_amplitude at 405 MHz | 200 mVpp or less | 89.5 mVpp | ss_cold (76.6 at tt, 68.0 at ff_hot) |
| jitter at 405 MHz, estimate from .noise | 3 ps or less | 1.49 ps | ss_cold |
| power at 405 MHz | 300 uW or less | 247.8 uW | tt |
| wake_up after a long power-down and after a 20 ns pulse | 250 ns or less | 28.7 ns | ss_cold |
| high_pass | 10 MHz or less | 3.69 MHz | ff_hot |
| bias_loop_margin | 60 deg or more | 84.9 deg | ss_cold |
| model_delay: the model's delay against the transistors at 405 MHz | 15% or less | 6.24% | ss_cold (1.61% tt, 1.15% ff_hot), from the model bench |
| divide_1g2 (stretch) | 0 | 0 | tt |
| power_150 (stretch) | 150 uW or less | 247.8 uW, missed | tt |

The project adds rows of its own for cases found in the reviews.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| vmin_900m: vmin at 900 MHz | 200 mVpp or less | 300 mVpp (top of the search), missed | ss_cold, 10 samples from 175.4 mVpp; 149.6 to 235.5 at tt and 141.0 to 209.8 at ff_hot |
| power_slow_fast (printed, stretch) | 300 uW or less | 352.9 uW at ff_hot | 180.4 uW at ss_cold |
| divide_1g_ss_cold: wrong periods at 1.0 GHz | 0 | 8, missed | ss_cold |
| standby: supply current with pd high | 100 nA or less | 36.1 nA | tt (30.1 at ss_cold, 887 at ff_hot, printed) |
| fstep_errors: wrong periods through 405, 900, 50 and 405 MHz | 0 | 2, missed | ss_cold (0 at tt and ff_hot) |
| vstep_no_short_periods: vdd stepped 50 mV in 1 ns and back | 0 | 0 | every corner |
| vmin_same_draw: spread of gn's operating point over a search | 0 uV | 0 uV | every corner and sample |
| ck_edge_50m: ck rise from 20% to 80% at 50 MHz | 600 ps or less | 95.4 ps | tt |
| vt_plus_margin: VT+ above VDD/2 + 100 mV | 0 mV or more | 80.6 mV | ff_hot, mismatch |
| vt_minus_margin: VT- below VDD/2 - 100 mV | 0 mV or more | 47.9 mV | tt, mismatch |
| q_falling_ramp_margin: q's lowest level on a slow falling ck above VDD/2 + 100 mV | 0 mV or more | -1090 mV, missed | ff_hot (-1001 at tt, 702 at ss_cold), mismatch |
| quiet_no_edges: transitions with no input | 0 | 0 | every corner |
| ripple_25mv: wrong periods with 25 mVpp at 20 MHz on vdd | 0 | 0 | every corner |
| powerup: vdd ramped from 0 V in 1 us with pd low | 500 ns or less | 140.1 ns | ss_cold |
| weak_no_short_periods: periods under four input periods, 10 to 120 mVpp | 0 | 0 | every corner |
| hold_no_edges: divider transitions in 50 us with its clock held high | 0 | 0 | every corner |

At tt the power splits into 159.0 uW for the receiver, 57.7 uW for the
first divider, 24.5 uW for the second and 6.5 uW for the output driver
(bench main, from a copy of the chain with one supply per block). The
extracted wiring inside vesta_rx is 13.8 fF on x1, 9.2 fF on x2, 6.0 fF on
ck and 14.5 fF on gp2 (`scripts/wiring.tcl` on the extraction of
`make layout`), against budgets of 12, 6 and 6 fF on x1, x2 and ck.

The rows that are missed are the following:

- vmin at 900 MHz. Stage 2 limits it: gp2 carries 14.5 fF of wiring against
  Cc2's 28 fF and x2 9.2 fF, so at ss_cold x2 rises in about 410 ps and its
  mean drifts high under a small sine. More current in stage 1 lowers vmin
  but costs the 250 uW that the divide-by-4/5 mode needs (Rref at 32 um gave
  250.6 uW).
- A slow falling clock. With q high, n2 precharges at VT-, which lies above
  m8's threshold at tt and ff_hot, so q is discharged while ck is still above
  Vtn. A series nfet gated by a high-skewed copy of ck cures it at every
  corner, but the copy's nodes switch at the clock rate and cost both
  dividers about 45 uW, so the cell is shipped without it. In the IP the
  receiver drives ck with edges under 100 ps, so only a clock held near VT-
  is exposed.
- Division at 1.0 GHz at ss_cold and the frequency steps at ss_cold, where
  ck's duty settles after the input starts or steps.

The delay from the falling crossing of in to out is 1403 ps at tt, in hops
of 746 ps (in to ck), 317 ps (ck to q1), 213 ps (q1 to q2) and 126 ps (q2
to out). With pd high the IP draws 36.1 nA at tt, 30.1 nA at ss_cold and
887 nA at ff_hot (bench wake). At ff_hot most of it is the leakage of the
receiver's power-down switches.

While pd is high, out rests low, and so do q1 and q2. An edge already on its
way through the chain can still reach out just after pd rises (pd_rise_edges
in the wake bench, one or two in this run). Hold pd high while the supply
rises. With pd low during a 1 us ramp the bias recovers through Rfb, and
division is correct within 141 ns of vdd reaching 90% at ss_cold.
`doc/corners.rst` records the sweeps outside CI. They were run on the
previous receiver and were not rerun on the present one: the highest
frequency, the supply ripple, the pd-high power-on sequence, the eight
crossings with their misses, and 100 mismatch samples at tt and ss_cold.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | RF input, the bottom plates of Cn and Cp. Sine of 50 to 900 MHz, any DC level, from vmin(f) (at most 89.5 mVpp at 405 MHz, up to 253 mVpp at 900 MHz) to 300 mVpp |
| pd | input | Power-down, active high, CMOS levels. While it is high, out rests low. Hold it high while the supply rises |
| out | output | in/4, CMOS, for the PFD clock pin plus 10 fF of route |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Use

`make test` is the test command. It runs the unit tests of the project's
own measurements, starts the model's testbench beside the rest (its output
is printed from `build/model/model_test.log` at the end), draws the core
(`make layout`), runs `signoff run` on every configuration in `signoff/`
at once, each into `build/NAME.signoff.log`, prints each log with its time
and the open items of `signoff/pending`, and
renders the datasheet's plots from that run into `build/plots/`. It fails
unless every verdict is SIGNOFF PASS or SIGNOFF OPEN, the model's testbench
passed and every step ran. `.ci/run` calls it.

| Target | What it does |
|---|---|
| `make` | the 405 MHz bench main at tt |
| `make bench BENCH=range CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws vesta_rx, vesta_div2 and vesta_core into `build/gds/` |
| `make plots` | the datasheet's plots, from the model run in `build/signoff/vesta/spec/model` (or MODEL_RUN) and the drawn core, into `doc/img/` (or PLOTS) |
| `make fmax` | highest input frequency at 300 mVpp at tt, ss_cold and ff_hot |
| `make ripple` | tolerated supply ripple from 1 to 100 MHz at tt, ss_cold and ff_hot |
| `make weak` | the weak bench from 5 to 200 mVpp in 5 mV steps of 48 cycles at tt, ss_cold and ff_hot |
| `make crossings` | the shortest bench of each block, and main, at eight crossing corners |
| `make mismatch` | 100 mismatch samples at tt and ss_cold for the thresholds, vmin and f_hp, with each margin in sigma |
| `make model` | copies the model's parameter sets for tt, ss_cold and ff_hot from the last `signoff run` into `model/` |
| `make modeltest` | the model's own testbench on every parameter set in `model/` |

`make fmax`, `ripple`, `weak`, `crossings` and `mismatch` run benches of `sweeps/vesta.toml`, which includes
`signoff/vesta.toml` and adds the crossing corners. CI does not run them, and
their results are kept in `doc/corners.rst`. Set JOBS to limit the cores
that they use.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice 45 | every bench |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models and the PFD's flip-flop, sky130_fd_sc_hd__dfxbp_1 |
| tclsh 8.6, make | the flow targets, the edge measurements and their tests |
| Magic 8.3, netgen | the layout script, and the DRC, LVS and extraction that signoff runs |
| Icarus Verilog 13 | the model, its testbench and the model bench's delay run |
| gnuplot, KLayout 0.30 | the datasheet's curves, and its picture of the drawn core |

`.ci/run` installs tcl, make and gnuplot-nox from Debian's packages and
checks that the others, which come with the machine, are present.

The IP contains no synthesised logic, so the Icarus reset test, the OpenROAD
flow and the planted logic fault of the specification do not apply. The
power-down delay, the switches, the clamp and the fast-start gates are
transistor circuits inside `vesta_rx`, and the flip-flop in the benches
belongs to the PFD.

## Verification

Every locked row of `signoff/vesta.limits.toml` and
`signoff/vesta_core.limits.toml` has a bench in `benches/`, except
model_delay, which runs `scripts/model.tcl`. Output edges, delay hops, wake-up,
power-on and power are measured by `scripts/post.tcl` over the benches'
wrdata output. `scripts/vmin.tcl` is the minimum-amplitude search,
`scripts/model.tcl` the model characterisation, `scripts/fmax.tcl` the
highest-frequency search, `scripts/ripple.tcl` the ripple sweep and
`scripts/stats.tcl` the mismatch statistics and `scripts/wiring.tcl` the
extracted wiring capacitance on a net.
`tests/run.tcl` checks those measurements on signals with known answers.

| Bench | Holds | Prints |
|---|---|---|
| main | whole IP, 405 MHz, 300 mVpp, and a copy with one supply per block | errors, power and its split, delay hops, ck extremes |
| range | whole IP at each input frequency | errors, ck extremes, the slowest rise and fall of ck and x2 from 20% to 80% |
| midrail | first divider loaded by the second, from q1 low and from q1 high | transitions |
| dclevel | as midrail, DC levels 0 to VDD in tenths | late_transitions |
| vmin | whole IP at 405 MHz, or at 900 MHz for vmin_900m, six-trial bisection from 25 to 300 mVpp | vmin_mvpp, ck extremes, gn's operating point and its spread over the trials |
| jitter | receiver loaded by a divider, .noise at x1, x2 and ck, and .tran | jitter_ps (an estimate from .noise), resistor_noise_mv |
| wake | whole IP, pd released after a long power-down and after a 20 ns pulse, then raised again for 300 ns | wake_ns, standby_na (the worse of the settled first and last power-down), fast_start_edges, out_pd_v, pd_rise_edges |
| ripple | whole IP, 405 MHz, 300 mVpp, a sine on vdd at fripple | errors, ck extremes |
| powerup | whole IP, vdd ramped from 0 V in 1 us with pd low (or held high with pdhigh=1) | powerup_ns |
| rx | receiver loaded by a divider, .op and .ac | f_hp_n_mhz and f_hp_p_mhz (the gate corners) and f_hp_mhz (the higher), pm_deg, i1_ua (stage 1's current with x1 held at its bias) |
| thresholds | one divider, slow ck ramps | vt_plus_mv, vt_minus_mv and their margins, q_fall_min_mv and q_fall_margin_mv (q's lowest level on the falling ramp) |
| quiet | whole IP with in held at 0 V through 50 ohm | transitions |
| hold | two dividers, each loaded by a third, clocked into q high and q low, then ck held high for 50 us | transitions, n1_held_v |
| weak | whole IP at 405 MHz, amplitude stepped from 10 to 120 mVpp in 5 mV steps of 12 cycles | short_periods, missed_periods |
| fstep | whole IP at 300 mVpp, input stepped with continuous phase from 405 to 900 to 50 to 405 MHz | errors counted in input cycles, ck's lag behind the source |
| vstep | whole IP at 405 MHz, 300 mVpp, vdd stepped down 50 mV (scaled to the corner) in 1 ns and back | short_periods, errors, missed_periods |
| core | vesta_core alone, q loaded by a second divider, at 50, 405 and 900 MHz | errors (q = in/2), ck extremes |
| model | whole IP at 50, 100, 405 and 900 MHz, vmin searches at 50, 405 and 900 MHz, the thresholds, rx and wake decks, and the model in Icarus | each measured point and model parameter, fit_high_mhz, model_delay_ps, delay_error_pct |

The time of one run of each bench at tt on the extraction is given below.
It was read from the run folders of a clean-clone `.ci/run` of the previous
receiver, as the time from the first to the last file written in each,
which leaves out the start of ngspice, and was not read again for the
present one. That run ran eight benches at once with one thread each, and
the model bench three of its parts at once besides, so a time is longer
than the run would take alone. The clean-clone run of fda84e3, with
vmin_900m at tt only and the configurations one after the other, took
1209 s in all (1118 s for `signoff/vesta.toml`, 60 s for
`signoff/vesta_core.toml`). The run of 8846e58, with vmin_900m at every
corner and both configurations at once, took 1591 s (1562 s and 128 s), so
CI is over its aim of 20 minutes on 8 cores. The 20 further searches at
900 MHz account for most of the rise.

| Bench | Runs in a sign-off | Time of one run at tt |
|---|---|---|
| main | 3 (the rows at tt, ss_cold and ff_hot printed) | 43 s |
| range | 20 (six frequencies at three corners, 1.0 GHz at ss_cold, 1.2 GHz at tt) | 77 s at 50 MHz, 18 s at 405 and 900 MHz |
| midrail | 3 | 2 s |
| dclevel | 3 | 10 s |
| vmin | 60 (10 samples at three corners, at 405 and at 900 MHz, six trials each) | 76 to 79 s at 405 MHz |
| jitter | 3 | 28 s |
| wake | 3 | 170 s |
| ripple | 3 (20 MHz) | 30 s |
| powerup | 3 | 161 s |
| rx | 3 | under 1 s |
| thresholds | 30 (10 samples at three corners) | 2 to 3 s |
| quiet | 3 | 10 s |
| hold | 3 | 47 s |
| weak | 3 | 95 s |
| fstep | 3 | 128 s |
| vstep | 3 | 30 s |
| model | 3 | 302 s, of which the vmin search at 50 MHz took 299 s |

Three more benches are in `sweeps/vesta.toml` only, and `make weak` runs the
weak bench there in 48-cycle steps from 5 to 200 mVpp.

| Bench | Holds | Prints |
|---|---|---|
| fmax | whole IP at 300 mVpp, six-trial bisection from 0.5 to 2.0 GHz | fmax_mhz |
| divpower | whole IP at 405 MHz, drain currents of the first divider (needs `--schematic`) | each device's mean current, through currents on n2 and q |
| nodecap | whole IP at 405 MHz, the devices on x1, x2, ck, q1 and the first divider's n1 to n3 (needs `--schematic`) | each node's gate, drain and passive capacitance, averaged over 40 cycles and at rest |

`doc/datasheet.rst` is the user's datasheet, `doc/design_review.rst` keeps
the review of the plan and `doc/design_notes.rst` the design failures met
and their fixes.

## Model characterisation

The model bench characterises the IP at its corner for the real-number
model `model/vesta_prescaler.sv`. It runs the whole IP at 300 mVpp at 50,
100, 405 and 900 MHz, for 6 + 24, 8 + 32, 12 + 48 and 12 + 48 input cycles
(settling, then judged). Each run prints its wrong periods, its delay summed
hop by hop as main does, and its mean supply current over whole output
periods. The bench then searches vmin at 50, 405 and 900 MHz with the vmin
bench's six trials (6 + 24 cycles at 50 MHz), and takes VT+ and VT- from the
thresholds deck, f_hp from rx, and the standby current and the worst wake
time from wake. These ten parts need nothing from each other, so the bench
runs them three at a time, each as its own `tclsh scripts/model.tcl part`
in its own subfolder of the run folder, and prints each part's output
whole, in a fixed order. A run that does not divide feeds no fit, and neither does the
delay of a run in which a hop is longer than its span (one input period from
in to ck, half of its own input period for the later hops).

| Parameter | Fitted to |
|---|---|
| I0, C_EFF | a least-squares line through the supply current of every run that divides |
| F_LP | the in-to-ck hop at 100 MHz and at the high fit point: the single pole whose phase delay, with the high-pass, falls between them by as much as the hop does |
| T0, K | the transistor delay less the model's own crossing time at 100 MHz and at the high fit point |

The model's own crossing time comes from the model in Icarus with T0 = K = 0,
measured by `model/delay_tb.sv` in the same way as the transistor delay. The
high fit point is 900 MHz, or else the first of 750 and 600 MHz that gives a
delay (one extra run each), and the bench prints it as fit_high_mhz. 405 MHz
is therefore never a fitted point. The fitted model is run at 405 MHz and
300 mVpp, and delay_error_pct compares its delay with the transistors'. A
vmin search in which no trial passes gives its top (300 mVpp) and prints
vmin_<MHz>_found = 0.

The bench writes `vesta_prescaler_<corner>.sv` and `characterisation.csv`
into its run folder. `make model` copies the three parameter sets of the last
`signoff run` into `model/`. You can run the bench at one corner with
`signoff sim signoff/vesta.toml model --corner tt`.

The extracted IP divides at 900 MHz at every corner, so 900 MHz is the high
fit point of all three sets. The hop from in to ck may take one input
period, because each hop pairs an edge with the latest edge of the stage
before. The vmin search finds a passing trial at every point, and vmin at
50 MHz sits at the floor of the search (29.3 mVpp) at every corner.

## Model

`model/vesta_prescaler.sv` is a timed real-number SystemVerilog model for
the chip's simulations. It runs in Icarus Verilog 13, which takes its real
ports. Compile it ahead of the parameter set of your corner, which sets
every parameter, and instantiate the set's module:

```
iverilog -g2012 -o sim model/vesta_prescaler.sv model/vesta_prescaler_tt.sv your_bench.sv
vvp -n sim
```

| Port | Type | Description |
|---|---|---|
| in_v | input real | input voltage in V, sampled as finely as the bench needs (2 ps in the model's testbench) |
| pd | input logic | power-down, active high; X counts as high |
| out | output logic | in/4, 0 at time 0 |
| idd | output real | supply current in A |

The sets `model/vesta_prescaler_tt.sv`, `_ss_cold.sv` and `_ff_hot.sv` are
generated by the model bench (`make model` after a sign-off run) from the
extracted IP. The model high-passes in_v at F_HP, low-passes it at F_LP, the
receiver's pole, and amplifies it around VDD/2 with a gain that just reaches
VT+ and VT- at vmin(f), interpolated in
log f from 50, 405 and 900 MHz. q1 toggles when ck rises through VT+ after
falling below VT-, and out follows every second toggle of q1 after
t_d = T0 + K / (pi f Vpp). The supply current is I0 + C_EFF VDD f, and I_PD
while pd is high. While pd is high both dividers hold q low and out rests
low, and after pd falls out stays low for T_WAKE. The model drops an out
edge that is on its way when pd rises, which the transistors may still
pass.

`make modeltest` runs the model's own testbench (`model/vesta_prescaler_tb.sv`)
on every committed set: division by four at 50, 405 and 900 MHz, no out
edge at 0.7 vmin or for a slow sine inside the hysteresis, power-down and
wake, idd, and no X or Z on out. `make test` runs it too.

# Vesta prescaler

Vesta is a sine-input divide-by-4 prescaler, hard IP in SKY130 for the 402 to
405 MHz implant-band synthesizer of a low-power radio. The VCO's sine is
AC-coupled into a self-biased inverter and two DC-coupled inverters, all of
low-threshold devices, which clock two TSPC divide-by-2 cells in cascade.
Each cell has a Schmitt trigger merged into its second stage, so a slow,
small or mid-rail clock gives no false edges. A two-inverter driver delivers
the quarter-rate clock to the phase-frequency detector (PFD).

```
             vesta_core
           +-----------------------------------------------+
 in  ------| Cc --+-- inv --+-- inv -- inv -- ck --> div2 ---|-- q1 --> div2 -- q2 --> outdrv -- out --> PFD
           |    g +-- Rfb --+ x1                            |
 pd  ------| series switch, x1 clamp, fast-start gate, delay |
           +-----------------------------------------------+
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a
file. `vesta_core` and `vesta_prescaler` hold wiring only, and
`vesta_prescaler` keeps estimated wire capacitance on q1, q2 and out, which
are not drawn.

The receiver and the first divider are drawn as `vesta_core` by
`layout/vesta_core.tcl`, a Magic script that places the kit's generated
devices by hand. `vesta_rx` and `vesta_div2` are cells of their own, abutted
in `vesta_core` with no routing at the core level, so ck runs from the
receiver's edge straight into the divider's ck pin. `make layout` writes the
GDS to `build/gds/`. The core measures 3,033 um2 (receiver 2,609 um2, divider
283 um2), passes DRC and LVS in all three cells, and every bench of
`signoff/vesta.toml` simulates its extraction (capacitance only), the second
divider included.

## Results

The figures below come from the run of `.ci/run` on a clean clone
(`signoff run` on both configurations) on the extracted receiver and
dividers, with vesta_outdrv and the PFD flip-flop as schematics. The tool
labels a row "on the schematic" whenever its bench holds one of those two.
Each row is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and
cap), and over 10 mismatch samples where the row has them. Every row is
met, and `signoff/pending` is empty.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| divide_tt: wrong output periods, 405 MHz, 300 mVpp | 0 | 0 | tt |
| divide_range: wrong output periods, 50 to 900 MHz, 300 mVpp | 0 | 0 | every corner and frequency |
| midrail_immunity: most transitions in two input cycles | 1 or fewer | 1 | every corner |
| dc_level_immunity: late transitions | 0 | 0 | every corner |
| min_amplitude at 405 MHz | 200 mVpp or less | 59.4 mVpp | ss_cold (33.6 at tt, 29.3 at ff_hot, the floor of the search) |
| jitter at 405 MHz, estimate from .noise | 3 ps or less | 1.25 ps | ss_cold |
| power at 405 MHz | 300 uW or less | 264.8 uW | tt |
| wake_up after a long power-down and after a 20 ns pulse | 250 ns or less | 67.1 ns | ss_cold |
| high_pass | 10 MHz or less | 3.97 MHz | tt |
| bias_loop_margin | 60 deg or more | 87.5 deg | ss_cold |
| model_delay: the model's delay against the transistors at 405 MHz | 15% or less | 9.12% | ss_cold (1.71% tt, 0.96% ff_hot), from the model bench |
| divide_1g2 (stretch) | 0 | 0 | tt |
| power_150 (stretch) | 150 uW or less | 264.8 uW, missed | tt |

The project adds rows of its own for cases found in the reviews.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| vmin_same_draw: spread of g's operating point over a search | 0 uV | 0 uV | every corner and sample |
| ck_edge_50m: ck rise from 20% to 80% at 50 MHz | 600 ps or less | 156 ps | ff_hot |
| vt_plus_margin: VT+ above VDD/2 + 100 mV | 0 mV or more | 112.7 mV | ff_hot, mismatch |
| vt_minus_margin: VT- below VDD/2 - 100 mV | 0 mV or more | 82.6 mV | tt, mismatch |
| quiet_no_edges: transitions with no input | 0 | 0 | every corner |
| ripple_25mv: wrong periods with 25 mVpp at 20 MHz on vdd | 0 | 0 | every corner |
| powerup: vdd ramped from 0 V in 1 us with pd low | 500 ns or less | 298.0 ns | ss_cold |
| weak_no_short_periods: periods under four input periods below vmin | 0 | 0 | every corner |
| hold_no_edges: divider transitions in 2 us with its clock held high | 0 | 0 | every corner |

`signoff/vesta_core.toml` judges the drawn core alone and ends SIGNOFF PASS.
DRC and LVS pass for vesta_rx (2,609 um2), vesta_div2 (283 um2) and
vesta_core (3,033 um2), and core_divide (wrong q periods at 50, 405 and
900 MHz) is 0 at every corner. The fmax search (`make fmax`, six trials from
0.5 to 2.0 GHz) gives 898 MHz at ss_cold on the extraction, where the range
bench still divides at 900 MHz but not at 950 MHz, so the margin above the
band is under 2.4%. It gives 1414 MHz at tt and 1813 MHz at ff_hot on the
extraction, and 1531 MHz at ss_cold on the schematic.

Every inverter of the receiver uses low-threshold devices, because a
standard self-biased inverter draws 35 times less current at ss_cold than
at tt, and sizing it for ss_cold took the whole power budget at tt. At tt
the power splits into 170.7 uW for the receiver, 61.4 uW for the first
divider, 26.1 uW for the second and 6.5 uW for the output driver (bench
main, from a copy of the chain with one supply per block). The schematic
draws 195.2 uW, so the drawn wiring adds 70 uW, most of it in the dividers.
The delay from the falling crossing of in to out is 1456 ps at tt, in hops
of 742 ps (in to ck), 360 ps (ck to q1), 227 ps (q1 to q2) and 128 ps (q2
to out). The standby current with pd high is 2294 nA at tt, 28 nA at
ss_cold and 1607 nA at ff_hot (bench wake). At ff_hot it is the leakage of
the low-threshold receiver. At tt the operating point leaves the second
divider with its clock high and n1 at mid-rail, where m5 conducts
(`doc/design_notes.rst`, Drawn core). The schematic, which starts in the
other state, draws 38 nA at tt.

While pd is high, out holds the level it had when pd rose, and g, x1, x2
and ck rest on rails. An edge already on its way through the
chain can still reach out just after pd rises. The wake bench counts out
edges after each rise of pd (pd_rise_edges) and found one at tt and ff_hot
in this run. Hold pd high while the supply rises. With pd low during a
1 us ramp the bias recovers through Rfb, and division is correct within
298 ns of vdd reaching 90% at ss_cold. `doc/corners.rst` gives both
power-on sequences, the supply ripple that the IP tolerates against
frequency (81 mVpp or more at every corner and frequency from 1 to
100 MHz), the crossings and the mismatch statistics. Over 100 mismatch
samples (`make mismatch`, extracted) the minimum amplitude at ss_cold has a
mean of 38.6 mVpp and a sigma of 10.4 mVpp, so its mean lies 15.6 sigma
inside the limit, and every margin meets the 3 sigma aim. At the eight crossings
(`make crossings`, extracted) every bench passes, and the power row, which
the specification sets at tt, reads up to 448.7 uW at 1.98 V and 85 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | RF input, the bottom plate of Cc. Sine of 50 to 900 MHz, 200 mVpp or more, any DC level |
| pd | input | Power-down, active high, CMOS levels. Hold it high while the supply rises |
| out | output | in/4, CMOS, for the PFD clock pin plus 10 fF of route |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Use

`make test` is the test command. It runs the unit tests of the project's
own measurements and the model's testbench, draws the core (`make layout`),
runs `signoff run` on each configuration in `signoff/`, prints the time of
each and the open items of `signoff/pending`, and renders the datasheet's
plots from that run into `build/plots/`. It fails unless every verdict is
SIGNOFF PASS or SIGNOFF OPEN and every step ran. `.ci/run` calls it.

| Target | What it does |
|---|---|
| `make` | the 405 MHz bench main at tt |
| `make bench BENCH=range CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws vesta_rx, vesta_div2 and vesta_core into `build/gds/` |
| `make plots` | the datasheet's plots, from the model run in `build/signoff/vesta/spec/model` (or MODEL_RUN) and the drawn core, into `doc/img/` (or PLOTS) |
| `make fmax` | highest input frequency at 300 mVpp at tt, ss_cold and ff_hot |
| `make ripple` | tolerated supply ripple from 1 to 100 MHz at tt, ss_cold and ff_hot |
| `make crossings` | the shortest bench of each block, and main, at eight crossing corners |
| `make mismatch` | 100 mismatch samples at tt and ss_cold for the thresholds, vmin and f_hp, with each margin in sigma |
| `make model` | copies the model's parameter sets for tt, ss_cold and ff_hot from the last `signoff run` into `model/` |
| `make modeltest` | the model's own testbench on every parameter set in `model/` |

`make fmax`, `ripple`, `crossings` and `mismatch` run benches of `sweeps/vesta.toml`, which includes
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
power-down delay, the switches and the clamp are transistor circuits inside
`vesta_rx`, and the flip-flop in the benches belongs to the PFD.

## Verification

Every locked row of `signoff/vesta.limits.toml` and
`signoff/vesta_core.limits.toml` has a bench in `benches/`, except
model_delay, which runs `scripts/model.tcl`. Output edges, delay hops, wake-up,
power-on and power are measured by `scripts/post.tcl` over the benches'
wrdata output. `scripts/vmin.tcl` is the minimum-amplitude search,
`scripts/model.tcl` the model characterisation, `scripts/fmax.tcl` the
highest-frequency search, `scripts/ripple.tcl` the ripple sweep and
`scripts/stats.tcl` the mismatch statistics.
`tests/run.tcl` checks those measurements on signals with known answers.

| Bench | Holds | Prints |
|---|---|---|
| main | whole IP, 405 MHz, 300 mVpp, and a copy with one supply per block | errors, power and its split, delay hops, ck extremes |
| range | whole IP at each input frequency | errors, ck extremes, ck_rise_ps |
| midrail | first divider loaded by the second, from q1 low and from q1 high | transitions |
| dclevel | as midrail, DC levels 0 to VDD in tenths | late_transitions |
| vmin | whole IP at 405 MHz, six-trial bisection from 25 to 300 mVpp | vmin_mvpp, ck extremes, g's operating point and its spread over the trials |
| jitter | receiver loaded by a divider, .noise at x1, x2 and ck, and .tran | jitter_ps (an estimate from .noise), resistor_noise_mv |
| wake | whole IP, pd released after a long power-down and after a 20 ns pulse, then raised again | wake_ns, standby_na, fast_start_edges, out_pd_v, pd_rise_edges |
| ripple | whole IP, 405 MHz, 300 mVpp, a sine on vdd at fripple | errors, ck extremes |
| powerup | whole IP, vdd ramped from 0 V in 1 us with pd low (or held high with pdhigh=1) | powerup_ns |
| rx | receiver loaded by a divider, .ac | f_hp_mhz, pm_deg |
| thresholds | one divider, slow ck ramps | vt_plus_mv, vt_minus_mv |
| quiet | whole IP with in held at 0 V through 50 ohm | transitions |
| hold | two dividers, each loaded by a third, clocked into q high and q low, then ck held high for 2 us | transitions |
| weak | whole IP at 405 MHz, amplitude stepped from 0 to 160 mVpp in 40 mV steps of 48 cycles | short_periods, missed_periods |
| core | vesta_core alone, q loaded by a second divider, at 50, 405 and 900 MHz | errors (q = in/2), ck extremes |
| model | whole IP at 50, 100, 405 and 900 MHz, vmin searches at 50, 405 and 900 MHz, the thresholds, rx and wake decks, and the model in Icarus | each measured point and model parameter, fit_high_mhz, model_delay_ps, delay_error_pct |

The time of one run of each bench at tt on the extraction is given below.
It was read from the run folders of the `.ci/run` above, as the time from the
first to the last file written in each, which leaves out the start of
ngspice. That run ran eight benches at once with one thread each, so it is
close to each run's CPU time on a loaded machine. It took 898 s in all:
736 s for `signoff/vesta.toml` and 45 s for `signoff/vesta_core.toml`, on
8 cores, with the model's testbench and the plots taking most of the rest.

| Bench | Runs in a sign-off | Time of one run at tt |
|---|---|---|
| main | 1 | 38 s |
| range | 19 (six frequencies at three corners, 1.2 GHz at tt) | 57 s at 50 MHz, 14 s at 405 MHz, 13 s at 900 MHz |
| midrail | 3 | 2 s |
| dclevel | 3 | 11 s |
| vmin | 30 (10 samples at three corners, six trials each) | 64 to 69 s |
| jitter | 3 | 19 s |
| wake | 3 | 58 s |
| ripple | 3 | 12 s |
| powerup | 3 | 132 s |
| rx | 3 | under 1 s |
| thresholds | 30 (10 samples at three corners) | 1 to 2 s |
| quiet | 3 | 7 s |
| hold | 3 | 2 s |
| weak | 3 | 37 s |
| model | 3 | 398 s (375 s at ss_cold) |

Two more benches are in `sweeps/vesta.toml` only.

| Bench | Holds | Prints |
|---|---|---|
| fmax | whole IP at 300 mVpp, six-trial bisection from 0.5 to 2.0 GHz | fmax_mhz |
| divpower | whole IP at 405 MHz, drain currents of the first divider (needs `--schematic`) | each device's mean current, through currents on n2 and q |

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
time from wake. A run that does not divide feeds no fit, and neither does the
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

At ss_cold the extracted IP does not divide at 900 or 750 MHz, so the high
fit point there is 600 MHz, where the hop from in to ck takes 910 ps of the
1667 ps input period. That hop may take one input period, because each hop
pairs an edge with the latest edge of the stage before. The vmin search at
900 MHz at ss_cold finds no passing trial, so that set holds its top,
300 mVpp, and the model divides there at 300 mVpp while the extracted IP
does not (divide_range in `signoff/pending`).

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
while pd is high. out holds its level during power-down and for T_WAKE after
pd falls. The model drops an out edge that is on its way when pd rises,
which the transistors may still pass.

`make modeltest` runs the model's own testbench (`model/vesta_prescaler_tb.sv`)
on every committed set: division by four at 50, 405 and 900 MHz, no out
edge at 0.7 vmin or for a slow sine inside the hysteresis, power-down and
wake, idd, and no X or Z on out. `make test` runs it too.

# Vesta prescaler

Vesta is a sine-input divide-by-4 prescaler, hard IP in SKY130 for the 402 to
405 MHz implant-band synthesizer of a low-power radio. The VCO's sine is
AC-coupled into a self-biased inverter and two DC-coupled inverters, which
clock two TSPC divide-by-2 cells in cascade. Each cell has a Schmitt trigger
merged into its second stage, so a slow, small or mid-rail clock gives no
false edges. A two-inverter driver delivers the quarter-rate clock to the
phase-frequency detector (PFD).

```
             vesta_core
           +-----------------------------------------------+
 in  ------| Cc --+-- inv --+-- inv -- inv -- ck --> div2 ---|-- q1 --> div2 -- q2 --> outdrv -- out --> PFD
           |    g +-- Rfb --+ x1                            |
 pd  ------| series switch, x1 clamp, fast-start gate, delay |
           +-----------------------------------------------+
```

The circuits are hand-written SPICE subcircuits in `cells/`, one block a
file. `vesta_core` and `vesta_prescaler` hold wiring and estimated wire
capacitance only.

## Results

The figures below come from one `signoff run signoff/vesta.toml` (the run
that `make test` makes) on the schematics, with junction areas and estimated
wire capacitance. Nothing is drawn or extracted yet. The receiver has since
gained a third stage-1 finger for supply ripple. The rows that it moves were
rerun with `signoff sim signoff/vesta.toml BENCH --corner tt,ss_cold,ff_hot
-j 1`, and their figures below are from those runs. Each row is the worst
over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high res and
cap) and ff_hot (ff, 1.98 V, 85 C, low res and cap), and over 10 mismatch
samples where the row has them.

| Row | Limit | Result | Where |
|---|---|---|---|
| divide_tt: wrong output periods, 405 MHz, 300 mVpp | 0 | 0 | tt |
| divide_range: wrong output periods, 50 to 900 MHz, 300 mVpp | 0 | 0 | every corner and frequency |
| midrail_immunity: most transitions in two input cycles | 1 or fewer | 1 | every corner (the start from q1 high falls once as ck ramps to VDD/2) |
| dc_level_immunity: late transitions | 0 | 0 | every corner |
| min_amplitude at 405 MHz | 200 mVpp or less | 115.2 mVpp | ss_cold (tt 68.0, ff_hot 29.3, the floor of the search) |
| jitter at 405 MHz, RSS of the three stages, estimate from .noise | 3 ps or less | 1.05 ps | ss_cold (tt 0.63, ff_hot 0.57) |
| power at 405 MHz | 300 uW or less | 213.4 uW | tt |
| wake_up after a long power-down and after a 20 ns pulse | 250 ns or less | 42.2 ns | ss_cold |
| high_pass | 10 MHz or less | 3.13 MHz | tt |
| bias_loop_margin | 60 deg or more | 90.6 deg | ss_cold |
| model_delay | 15% or less | not measured | the model is not built yet |
| divide_1g2 (stretch) | 0 | 0 | tt |
| power_150 (stretch) | 150 uW or less | 213.4 uW, missed | tt |

The project adds rows of its own for cases found in the review of the plan.

| Row | Limit | Result | Where |
|---|---|---|---|
| vmin_same_draw: spread of one device's threshold shift over a search | 0 uV | 0 uV | every corner and sample |
| ck_edge_50m: ck rise from 20% to 80% at 50 MHz | 600 ps or less | 86 ps | ff_hot |
| vt_plus_margin: VT+ above VDD/2 + 100 mV | 0 mV or more | 113 mV | ff_hot, mismatch |
| vt_minus_margin: VT- below VDD/2 - 100 mV | 0 mV or more | 51 mV | tt, mismatch |
| quiet_no_edges: transitions with no input | 0 | 0 | every corner |
| ripple_25mv: wrong output periods with 25 mVpp on vdd at 20 MHz | 0 | 0 | every corner |
| powerup: vdd at 90% to correct division, 1 us ramp, pd low | 500 ns or less | 325.0 ns | ss_cold (tt 153.8, ff_hot 123.8) |

The power at tt splits into 172.8 uW for the receiver, 23.0 uW for the first
divider, 11.1 uW for the second and 6.5 uW for the output driver (bench main,
from a copy of the chain with one supply per block). The delay from the
falling crossing of in to out is 914 ps at tt, in hops of 352 ps (in to ck),
240 ps (ck to q1), 196 ps (q1 to q2) and 127 ps (q2 to out). The standby
current with pd high is 136 nA at tt, 90 nA at ss_cold and 882 nA at ff_hot
(bench wake).

## Power-down and power-on

While pd is high, out holds the level it had when pd rose, high or low. An
output edge already on its way through the chain when pd rises still arrives
(one edge 0.3 ns after pd at tt, none at ss_cold and ff_hot), and no other
edge follows, within the 20 ns pulse or the 100 ns judged after the last rise
of pd (bench wake, pd_rise_edges). A run that
starts with pd high and the supply already up settles out high at every
corner, with one rise 7 ns in at tt and 19 ns in at ss_cold.

Hold pd high while the supply rises and release it once vdd is within range.
Correct division then follows the release within the wake-up time. With pd
low during a 1 us ramp the bias recovers through Rfb alone, and correct
division follows vdd at 90% within 500 ns (325 ns at ss_cold). Both
sequences are recorded at every corner in `doc/corners.rst`.

The IP divides correctly with 25 mVpp of supply ripple from 1 to 100 MHz at
every corner. The tolerated ripple against frequency is in
`doc/corners.rst`. Its lowest value is 65.6 mVpp at ss_cold, between 10 and
20 MHz.

`signoff/pending` lists what is not done: the SystemVerilog model and its
row, the drawn core, and the planted faults.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | RF input, the bottom plate of Cc. Sine of 50 to 900 MHz, 200 mVpp or more, any DC level |
| pd | input | Power-down, active high, CMOS levels. Hold it high while the supply rises |
| out | output | in/4, CMOS, for the PFD clock pin plus 10 fF of route |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Use

`make` runs the 405 MHz bench at the typical corner and prints its figures.
`make ripple` sweeps the tolerated supply ripple at tt, ss_cold and ff_hot
(not part of CI). `make test` is the test command: it runs the unit tests of the project's own
measurements, then `signoff run` on each configuration in `signoff/`, prints
the open items of `signoff/pending` and the time of each configuration, and
fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. `make bench
BENCH=range CORNER=ss_cold` runs one bench at one corner. `make fmax` searches
the highest input frequency at 300 mVpp at tt, ss_cold and ff_hot, from
`sweeps/vesta.toml`, which CI does not run.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice 45 | every bench |
| SKY130 PDK (`$PDK_ROOT/sky130A`) | device models and the PFD's flip-flop, sky130_fd_sc_hd__dfxbp_1 |
| tclsh 8.6, make | the flow targets, the edge measurements and their tests |
| Magic, netgen | layout checks, once the core is drawn |

`.ci/run` installs tcl and make from Debian's packages and checks that the
others, which come with the machine, are present.

The IP contains no synthesised logic. The power-down delay, the switches and
the clamp are transistor circuits inside `vesta_rx`, and the flip-flop in the
benches belongs to the PFD. The logic checks of the specification (an Icarus
reset test, the OpenROAD flow and a planted logic fault) therefore do not
apply.

## Verification

Every locked row of `signoff/vesta.limits.toml` has a bench in `benches/`.
Output edges, delay hops, wake-up, power-on and power are measured by
`scripts/post.tcl` over the benches' wrdata output. `scripts/vmin.tcl` is
the minimum-amplitude search, `scripts/fmax.tcl` the highest-frequency
search and `scripts/ripple.tcl` the ripple sweep. `tests/run.tcl` checks those measurements on
signals with known answers.

| Bench | Holds | Prints |
|---|---|---|
| main | whole IP, 405 MHz, 300 mVpp, and a copy with one supply per block | errors, power and its split, delay hops, ck extremes |
| range | whole IP at each input frequency | errors, ck extremes, ck_rise_ps |
| midrail | first divider loaded by the second, from q1 low and from q1 high | transitions |
| dclevel | as midrail, DC levels 0 to VDD in tenths | late_transitions |
| vmin | whole IP at 405 MHz, six-trial bisection from 25 to 300 mVpp | vmin_mvpp, ck extremes, threshold shift of one device |
| jitter | receiver loaded by a divider, .noise at x1, x2 and ck, and .tran | jitter_ps (an estimate from .noise), resistor_noise_mv |
| wake | whole IP, pd released after a long power-down and after a 20 ns pulse, then raised again | wake_ns, standby_na, fast_start_edges, out_pd_v, pd_rise_edges |
| ripple | whole IP, 405 MHz, 300 mVpp, a sine on vdd at fripple | errors, ck extremes |
| powerup | whole IP, vdd ramped from 0 V in 1 us with pd low (or held high with pdhigh=1) | powerup_ns |
| rx | receiver loaded by a divider, .ac | f_hp_mhz, pm_deg |
| thresholds | one divider, slow ck ramps | vt_plus_mv, vt_minus_mv |
| quiet | whole IP with in held at 0 V through 50 ohm | transitions |
| weak | whole IP at 405 MHz, amplitude stepped from 0 to 160 mVpp in 40 mV steps of 48 cycles | short_periods, missed_periods |

The CPU time of one run of each bench at tt, measured with `signoff sim
... --corner tt -j 1` on this machine, is given below. A full sign-off took
30 CPU minutes, 4 minutes of wall time on 8 cores, in the run of `.ci/run` on a
clean clone, before the ripple and powerup rows were added.

| Bench | Runs in a sign-off | CPU time of one run at tt |
|---|---|---|
| main | 1 | 20 s |
| range | 19 (six frequencies at three corners, 1.2 GHz at tt) | 42 s at 50 MHz, 9.5 s at 405 MHz, 9 s at 900 MHz |
| midrail | 3 | 3 s |
| dclevel | 3 | 9 s |
| vmin | 30 (10 samples at three corners, six trials each) | 40 s |
| jitter | 3 | 13.5 s |
| wake | 3 | 46.5 s |
| ripple | 3 | 9 s |
| powerup | 3 | 83 s |
| rx | 3 | 1.3 s |
| thresholds | 30 (10 samples at three corners) | 3 s |
| quiet | 3 | 5 s |

Two more benches are in `sweeps/vesta.toml` only.

| Bench | Holds | Prints |
|---|---|---|
| fmax | whole IP at 300 mVpp, six-trial bisection from 0.5 to 2.0 GHz | fmax_mhz |
| divpower | whole IP at 405 MHz, drain currents of the first divider (needs `--schematic`) | each device's mean current, through currents on n2 and q |

`doc/design_review.rst` keeps the review of the plan and
`doc/design_notes.rst` the design failures met and their fixes.

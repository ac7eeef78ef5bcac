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

RESULTS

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
`make test` is the test command: it runs the unit tests of the project's own
measurements, then `signoff run` on each configuration in `signoff/`, prints
the open items of `signoff/pending` and the time of each configuration, and
fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. `make bench
BENCH=range CORNER=ss_cold` runs one bench at one corner.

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
Output edges, delay hops, wake-up and power are measured by
`scripts/post.tcl` over the benches' wrdata output, and `scripts/vmin.tcl`
is the minimum-amplitude search. `tests/run.tcl` checks those measurements on
signals with known answers.

| Bench | Holds | Prints |
|---|---|---|
| main | whole IP, 405 MHz, 300 mVpp, and a copy with one supply per block | errors, power and its split, delay hops, ck extremes |
| range | whole IP at each input frequency | errors, ck extremes, ck_rise_ps |
| midrail | first divider loaded by the second, from q1 low and from q1 high | transitions |
| dclevel | as midrail, DC levels 0 to VDD in tenths | late_transitions |
| vmin | whole IP at 405 MHz, six-trial bisection from 25 to 300 mVpp | vmin_mvpp, ck extremes, threshold shift of one device |
| jitter | receiver loaded by a divider, .noise and .tran | jitter_ps (an estimate from .noise) |
| wake | whole IP, pd released after a long power-down and after a 20 ns pulse | wake_ns, standby_na, fast_start_edges |
| rx | receiver loaded by a divider, .ac | f_hp_mhz, pm_deg |
| thresholds | one divider, slow ck ramps | vt_plus_mv, vt_minus_mv |
| quiet | whole IP with in held at 0 V through 50 ohm | transitions |

CPUTIME

`doc/design_review.rst` keeps the review of the plan and
`doc/design_notes.rst` the design failures met and their fixes.

# jerboa-sizer

jerboa-sizer sizes, draws and signs off microwatt mixer-first receiver front ends on the SKY130 process. Its first design is `jerboa_rx`, a four-phase passive mixer with boosted 25% LO pulses and complementary inverter TIAs, signed off at 433 MHz from 1.0 V.

The package `jerboa` reads a design file, writes SPICE netlists from jinja2 templates and draws layouts with klayout.db from primitives of its own. The sign-off command `signoff` then runs the kit's DRC, LVS and RC extraction on what we built and judges the specification.

## What is built

| cell | contents | state |
|---|---|---|
| `jerboa_mixer` | four nfet_01v8_lvt switches on one rf node, a MIM capacitor on each baseband node, the rf MIM units and a substrate guard ring | clean in DRC and LVS, extracted with RC |
| `jerboa_lo` | one clock inverter per pin, a two-latch C2MOS divide-by-two with follower latches, data inverters, NAND gating retimed by the 2xLO clock, one driver per phase, Cc and Rb to the switch gates, and the pump phases | schematic netlist; no layout yet |
| `jerboa_tia` | two complementary inverter halves with Cp, the pfet bias resistors, the 3-bit feedback arrays with their bypass switches and three level shifters to VBOOST | schematic netlist; no layout yet |
| `jerboa_bias` | a constant-gm reference with start-up that biases the TIA pfets, a replica of the TIA input with the Vb divider, and the VBOOST doubler with a regulated shunt clamp | schematic netlist; no layout yet |
| `jerboa_rx` | the front end composed from the four cells above and the mixer | schematic netlist, judged by the rx, lo and iq benches in every sign-off run |

The device tables of `nfet_01v8_lvt` and `pfet_01v8_lvt` at the five corners of the specification, with their mismatch, are built by `make tables` from the kit's models (doc/devices.rst). The equation model `jerboa.model` predicts input impedance, gain, noise figure and LO power from them, and each of its formulas is checked against a second computation or an ngspice run (doc/model.rst). The sizer `jerboa.sizer` (`make size`) picks the signal path's sizes from `specs/jerboa_rx.toml`, the specification's limits, the tables and the model, and writes `build/design/jerboa_rx.json`, from which the mixer and the TIA netlist are drawn (doc/sizer.rst). Every row of the specification and every cell still to be built is listed in `signoff/pending`, and `doc/` holds the design notes.

## Set-up and use

The project needs a Linux machine with Python 3.11 or later, GNU make, ngspice, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and the `signoff` command on the path. On a fresh clone two commands do all the set-up.

```
make          # installs into build/venv, sizes, writes build/netlist/, build/gds/ and the benches' parameters
make check    # installs, runs the tests, builds from source, runs signoff
```

`make check` is the test command that CI runs through `.ci/run`. Other targets are listed below.

| target | what it does |
|---|---|
| `make test` | the pytest suite, after `make tables` |
| `make size` | the sizer's design file build/design/jerboa_rx.json and its table of predicted figures |
| `make bench-parameters` | the .param files of every bench, from the design file; `make` and `make check` write them |
| `make path-corners` | the schematic path bench at the five corners through `signoff sim`, figures in build/path/ |
| `make rx-corners` | the schematic rx bench of `jerboa_rx` at the five corners through `signoff sim`, figures in build/rx/ |
| `make lo-corners` | the schematic lo_cell bench of `jerboa_lo` at the five corners through `signoff sim`, figures in build/lo_cell/ |
| `make bias-corners` | the schematic bias bench at the five corners from a supply ramp and from the all-off state, figures in build/bias/ and build/bias_off/ |
| `make bias-crossing` | the bias bench from a supply ramp at ss, -40 C and 0.95 V, after `make bias-corners` |
| `make lo-crossing` | the lo_cell bench at ss, -40 C and 0.95 V, after `make lo-corners` |
| `make front-end-check` | the rx bench at tt beside the lo_cell and bias benches and the path bench driven by the lo bench's gate waves, written to tests/cases/front_end_check.txt, about 20 minutes |
| `make sizer-report` | the tables of doc/sizer.rst, from the design file and the path runs |
| `make tables` | the device tables in build/tables/, rebuilt when their generator or the corners change |
| `make plots` | the figures of doc/devices.rst, from the tables |
| `make study-table-accuracy` | table lookups against a second simulation at random points |
| `make model-example` | the worked example of doc/model.rst, from the model and the tables |
| `make check-guard` | our guard-ring check on the built mixer |
| `make budgets` | seconds of each check and CPU time of the whole `signoff run` of `make check`, from its report |
| `make study-lo-candidates` | the LO candidates of doc/lo.rst through one procedure, about 25 minutes on 8 cores |
| `make study-clock-power` | the clock-input power study of doc/design_review.rst |
| `make clean` | removes build/ |

A different design file is given as `make DESIGN=path/to/design.toml`.

## Sign-off

`signoff` is a tool this project needs but does not contain. `make check` ends with `signoff run signoff/jerboa_rx.toml`, and the last line that it prints decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which is where the project stands today.

The specification lives in `signoff/jerboa_rx.limits.toml`, a locked copy that we never edit.

## Python packages

`make install` makes a virtual environment in build/venv that also sees the system's site packages, and installs jinja2, klayout, numpy, matplotlib and pytest into it from PyPI. Of the mission's list, scipy and pandas are not imported by any module yet, so they are not installed.

## Files

| path | contents |
|---|---|
| `jerboa/` | the Python package |
| `specs/` | design files |
| `benches/` | ngspice decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `tests/cases` for inputs we write and `tests/faults` for planted bugs |
| `doc/` | design notes, the design review and the run budgets |

# FIGLO

FIGLO is a 5 GHz 2x sub-harmonic down-conversion mixer for the zero-IF
receiver of an 802.11a radio, built from 1.2 V sg13_lv devices on IHP SG13G2.
The RF at 5.25 GHz is converted to a differential IF while the LO runs at
2.6 GHz, half the RF, so LO leakage at the fundamental self-mixes to 2.6 GHz
and not to DC. It ports the folded current-commutating mixer with an LC tank
published in "High LO-RF isolation of zero-IF mixer in 0.18 um CMOS
technology" (Analog Integrated Circuits and Signal Processing, 2006) to a
1.2 V supply; doc/changes.rst says what moved and why.

```
          ┌─────────────── figlo_rfcore, drawn and extracted ───────────────┐
 rf_in ──>│ figlo_rfin ──tail_p/tail_n──> figlo_quad ─────────mix_p/mix_n───┼──> figlo_ifamp ──> if_p/if_n
  50 ohm  │ class-AB         │            16 PMOS switches                  │    R-loaded pair    5k || 0.5p
          │ micromixer       │                   ^                          │
          └──────────────────┼───────────────────┼──────────────────────────┘
                 2 tank inductors to vdd_rf       lo0..lo270
                 2.2 nH, Q 8                      │
 lo_in ──> figlo_losplit ──lo_p/lo_n──> figlo_polyphase ──ph0..ph270──> 4 x figlo_lobuf
  50 ohm   balun, pair, push-pull RC one stage, rppd + cap_cmim      front end, cross-coupled NAND
```

The input stage turns the RF port voltage into two anti-phase currents at the
tails of the switching quad. Each tail is tied to its section supply by a
tank inductor that resonates with the tail capacitance near 5.25 GHz. The
quad commutates each tail current between the IF nodes at twice the LO
frequency: each conducting path is a series pair of PMOS switches gated by two
adjacent LO phases, so it conducts only while both phases are low. Each LO
buffer ends in a NAND whose second input is the complementary phase's gate,
so a gate can fall only after its complement has risen above the switches'
conduction level, and the paths break before they make at every corner.

The input stage and the quad are drawn in Magic as one cell, figlo_rfcore,
with the tail wires between them and the LO feeds, and every sign-off bench
runs on its extraction. The quad is a common-centroid array
(doc/quad_placement.rst).

![figlo_rfcore layout](doc/plots/figlo_rfcore_layout.png)

## Results

Every row of the specification's channel is judged by `signoff run
signoff/figlo.toml` with figlo_rfcore extracted and the LO path and IF
amplifier as schematics, at tt, ss_hot, ss_cold and ff_cold. The three rows
over mismatch are judged as the specification says, on the schematic, by
`signoff run signoff/figlo_mismatch.toml`, which lists every cell as its
schematic and runs 10 fixed seeds at tt. The figures below come from one
sign-off run of each configuration at the final commit.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Conversion gain at tt (function) | at least 6 dB | 17.08 dB | conv, tt, extracted |
| Conversion gain | at least 6 dB | 14.85 dB, up to 17.20 dB at ss_cold | conv, ss_hot, extracted |
| Gain at 2 LO over the response at LO plus IF | at least 25 dB | 53.2 dB | conv, ss_cold, extracted |
| LO-to-RF isolation at 2.6 GHz | at least 40 dB | 115.5 dB | iso, ff_cold, extracted |
| LO-to-RF isolation at 5.2 GHz | at least 40 dB | 75.8 dB | iso, ss_cold, extracted |
| Isolation at 2.6 GHz, worst of 10 seeds | at least 40 dB | 102.3 dB | iso, tt, schematic |
| Isolation at 5.2 GHz, worst of 10 seeds | at least 40 dB | 77.8 dB | iso, tt, schematic |
| IF offset, mean plus and minus 3 sigma of 10 seeds | within 25 mV | -16.2 to +17.6 mV | iso, tt, schematic |
| S11 at 5.25 GHz | at most -10 dB | -12.37 dB | conv, ss_hot, extracted |
| Gain change at -22 dBm | within 1 dB | -0.25 dB | conv, ss_cold, extracted |
| Power with bench bias, typical | at most 20 mW | 17.12 mW | conv, tt, extracted |
| IIP3, stretch, typical | at least -12 dBm | -6.32 dBm | iip3, tt, extracted |
| Phase margin of the buffer self-bias loops | at least 45 deg | 64.5 deg | stab, tt |
| Start-up after a 10 ns supply ramp (LO gates switching, IF common mode within 10 mV; the gain settles later) | at most 100 ns | 28.0 ns | startup, ss_cold, extracted core as load |
| Model gain against the transistors | within 0.5 dB | -0.005 dB | model, ff_cold |
| IIP2, the project's own row, worst of 10 seeds | at least +30 dBm | +21.14 dBm, every seed measured | iip2, tt, schematic |

Block currents at tt with the LO at 0 dBm, bias included, against the plan's
budgets (conv, tt, extracted core; the splitter and buffer split from
sim/lo/losplit_path.sp and sim/lo/lobuf_ideal.sp at tt):

| Block | Current | Budget |
|---|---|---|
| Input stage and quad (vdd_rf) | 2.18 mA | |
| LO path (vdd_lo) | 10.55 mA | at most 7 mA |
| LO splitter | 2.41 mA | at most 3 mA |
| Each LO buffer | 2.0 mA | at most 1 mA |
| IF amplifier (vdd_if) | 1.53 mA | |
| Channel power at 1.2 V | 17.12 mW | at most 13 mW (plan), 20 mW (specification) |

The LO path is 1.0 mA under the earlier 11.59 mA, but the buffers miss
their budget: a 40 ps rise at ss_hot into the 170 fF of each phase asks a
48 um pull-up, which puts a buffer's floor near 1.7 mA
(doc/design_notes.rst).

LO timing at the switches' conduction level, with the extracted core as the
load (startup for the cases, conv for the gain and the conv columns):

| Corner and case | Time below the level | Gap | Rise / fall (20-80%) | Quadrature error | Gain (conv) |
|---|---|---|---|---|---|
| tt | 43.37 to 43.64% (conv 43.20 to 43.43%) | 24.9 ps | 29.7 / 22.2 ps | 0.29 deg (conv 0.31) | 17.08 dB |
| tt, LO 3 dB weak / strong | 43.40 to 43.61% / 43.43 to 43.59% | 24.9 / 24.9 ps | 29.7 / 22.2 ps | 0.04 / 0.69 deg | |
| tt, vdd_lo 60 mV low | 43.45 to 43.64% | 24.7 ps | 32.1 / 24.5 ps | 0.56 deg | |
| ss_hot | 37.63 to 37.97% (conv 37.41 to 37.63%) | 46.6 ps | 43.5 / 32.9 ps | 4.51 deg (conv 4.66) | 14.85 dB |
| ss_hot, LO 3 dB weak / strong | 37.66 to 37.90% / 37.72 to 38.05% | 46.6 / 46.6 ps | 43.8 / 43.5 ps rise | 4.25 / 5.34 deg | |
| ss_hot, vdd_lo 60 mV low | 36.74 to 37.18% | 49.7 ps | 53.7 / 40.9 ps | 5.41 deg | |
| ss_cold | 34.92 to 35.39% (conv 34.73 to 35.07%) | 56.5 ps | 39.5 / 30.6 ps | 6.12 deg (conv 6.26) | 17.20 dB |
| ss_cold, LO 3 dB weak / strong | 34.95 to 35.37% / 35.08 to 35.50% | 56.6 / 56.5 ps | 39.6 / 39.4 ps rise | 5.40 / 7.14 deg | |
| ss_cold, vdd_lo 60 mV low | 28.35 to 31.46% | 72.4 ps | 65.6 / 69.9 ps | 6.09 deg | |
| ff_cold | 45.98 to 46.31% (conv 45.87 to 46.19%) | 14.8 ps | 20.8 / 16.4 ps | 4.61 deg (conv 4.61) | 17.09 dB |
| ff_cold, LO 3 dB weak / strong | 46.02 to 46.27% / 46.00 to 46.29% | 14.8 / 14.8 ps | 20.8 / 20.8 ps rise | 4.48 / 4.75 deg | |
| ff_cold, vdd_lo 60 mV low | 46.20 to 46.49% | 14.0 ps | 22.1 / 17.6 ps | 4.64 deg | |

The paths break before they make in every case, with a gap of 14.0 ps or
more, and the low time no longer moves with the LO level (0.15% of the period
at most). The gain spreads 2.35 dB over the corners (14.85 to 17.20 dB), and
the window of 37.5 to 45%, the 40 ps edges and the 3 degree quadrature are
missed at the corners that signoff/pending lists. Complementary phases lie
within 0.47% of the period of each other, except 0.66% at ss_cold with
vdd_lo 60 mV low.

signoff/figlo_rfcore.toml, of kind analog, runs DRC, LVS and extraction of
figlo_rfin, figlo_quad and figlo_rfcore, and holds the drawn core alone to
one row, the differential 50 MHz voltage at mix_p and mix_n over the RF port
voltage: 9.36 dB (ss_hot) to 10.92 dB (ss_cold) with 10 um switches,
against at least 6 dB
(benches/rfcore.sp). Its layout fault, one
quad switch gate wired to the neighbouring phase, fails LVS with "in the
layout, port lo0 lacks 1 sg13_lv_pmos gate; in the layout, port lo90 also has
1 sg13_lv_pmos gate". That configuration ends SIGNOFF PASS.

The drawn core holds a p+ substrate ring on vss_rf around the quad and
another around the input stage, each densely contacted, with an n-well band
with n+ taps on vdd_rf between them. vss_rf is a star: the input devices'
sources, C1 and the quad's shields and capacitors reach the vss_rf pins on
their own straps, and the pin is drawn at both bottom corners. Every LO phase
runs between vss tracks, and the four phases' extracted wiring loads lie
within 0.44 fF of each other (29.35 to 29.79 fF, `tclsh
scripts/coupling.tcl`). With the gates, each phase switches 70.3 to 71.6 fF
at tt (sim/core/lo_load.sp, extracted core). The
input stage's tails carry equal DC current at every corner, because M3 is
cascoded by M4 on M1's gate and so works at M2's drain voltage
(doc/operating_points.rst).

Two circuit faults are planted in copies by signoff/figlo.toml. The IF
amplifier's degeneration drawn with width and length swapped takes the gain
at tt far under its 6 dB and is caught. A PMOS gate resistor in figlo_lobuf
returned to the buffer's output leaves the stab bench without a figure,
because the first stage loses its bias point, so signoff does not count it
as caught, and signoff/pending lists it. signoff/figlo.toml and
signoff/figlo_mismatch.toml end SIGNOFF OPEN on listed items only:
the buffer fault that the stab bench cannot count, and the
project's IIP2. signoff/pending lists those items and the plan's budgets
that are missed, each with its best figure: the LO window, gain spread,
edges, quadrature, current, amplitude and second harmonic, the quadrature
mode's buffer setting, the tank's resonance, the extracted gain against the
schematic and the CPU time of the IIP2 run. No row of the
locked specification is among them. doc/design_review.rst gives the runs
behind them, and doc/crossings.rst the benches at the corner crossings and
with one supply pin 60 mV low.

## The model

model/figlo.sv is a real-number SystemVerilog model of the channel for chip
simulation: a band-pass at the RF port, the cascade's third-order
compression, conversion at twice the LO and the weaker response at the LO
fundamental, the IF amplifier's pole, the IF offset, and the LO leakage at the
RF port. Its parameters come from block runs that the model bench
(benches/model/model.tcl) makes at each corner with the extracted core: the
input stage and core into the IF amplifier's input at 5.25 GHz, 2.65 GHz,
-22 dBm, two tones and the band edges, and the IF amplifier alone. The bench
writes the parameters, runs the model's testbench in Icarus on the conv
stimulus, runs the same channel transient on the transistors and prints
gain_error_db with every parameter and the model's own figures. The
datasheet (doc/datasheet.rst) says how to use it, and model/params/ holds
the parameter set of each corner from the last sign-off run.

Model against the transistors at each corner, from the model bench in the
sign-off run of signoff/figlo.toml at the final commit (extracted core); the
rejection and gain change beside the model's are the conv bench's, and the
offset the iso bench's, in the same run:

| Corner | Model gain | Transistors (channel transient) | gain_error_db | Rejection, model / conv | Gain change at -22 dBm, model / conv | Isolation 2.6 / 5.2 GHz, model | IF offset, model / iso | IIP3, model |
|---|---|---|---|---|---|---|---|---|
| tt | 17.078 dB | 17.082 dB | -0.005 dB | 59.4 / 59.4 dB | -0.29 / -0.24 dB | 120.8 / 103.7 dB | 0.01 / 0.01 mV | -7.30 dBm |
| ss_hot | 14.845 dB | 14.849 dB | -0.004 dB | 58.3 / 58.4 dB | -0.25 / -0.21 dB | 124.6 / 78.0 dB | 0.20 / 0.20 mV | -6.64 dBm |
| ss_cold | 17.191 dB | 17.195 dB | -0.004 dB | 53.2 / 53.2 dB | -0.29 / -0.25 dB | 123.7 / 75.8 dB | 0.16 / 0.16 mV | -7.36 dBm |
| ff_cold | 17.089 dB | 17.094 dB | -0.005 dB | 55.6 / 55.6 dB | -0.26 / -0.21 dB | 114.2 / 85.1 dB | -0.27 / -0.27 mV | -6.82 dBm |

The model's gain against RF frequency and input power in
doc/model_sweeps.rst is a record of the design before the 10 um switches and
the new LO path, and was not run again.

CPU and wall time, this 8-core machine: one conversion run at tt on the
extracted core takes 187.6 CPU seconds with the LO path as a schematic and
285.7 with the LO path expanded to one device per finger
(`scripts/blocksim.tcl benches/conv.sp tt --cells --extracted --fingers`),
1.52 times, which is the cost to expect once figlo_lo is extracted. In the
last `bash .ci/run` in a fresh clone with an empty HOME (`time bash
.ci/run`, at the final design), `make test` took 28 min 5 s of wall time and
176 CPU minutes (user time) on this 8-core machine, with 161 project tests
passed and the three configurations running side by side. The spec stage of
signoff/figlo.toml took 19 min 0 s of that, and that of
signoff/figlo_mismatch.toml, most of it the 10 IIP2 seeds, 27 min 16 s. The
IIP2 seeds set the wall time and take far more CPU than the plan's 36
minutes (signoff/pending, plan:cpu_iip2).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), ngspice 45,
xschem 3.4, Magic 8.3, Icarus Verilog 13 (`iverilog -g2012`), KLayout's
Python module (`$PYTHON_EXE`, default python3), Tcl 8.6 with tcltest, GNU
make, and `signoff`, the project's sign-off command. `signoff` judges every figure against the specification and
runs DRC, LVS and extraction of the drawn core; its last line is the verdict,
and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending).

```
make            # netlist the cells into build/
make layout     # draw figlo_rfin, figlo_quad and figlo_rfcore into build/layout/
make test       # project tests, then signoff run on every configuration
```

`make test` is what CI runs (`bash .ci/run` installs what is missing first).
Other targets:

| Target | What it runs |
|---|---|
| `make sim` | the conversion bench at tt, figures printed |
| `make iip3` | the stretch two-tone row on the schematic into build/iip3.log (doc/iip3.rst) |
| `make crossings` | conv, iso, stab and startup at the corner crossings with the extracted core (doc/crossings.rst) |
| `make layout-plot` | doc/plots/figlo_rfcore_layout.png from the GDS that `signoff extract` writes |
| `make plots` | the datasheet's plots from the last sign-off run and `make sweeps` (needs gnuplot) |
| `make model-params` | copies each corner's model parameters from the last sign-off run into model/params/ |
| `make sweeps` | the model's gain against RF frequency and input power, each with three channel transients (doc/model_sweeps.rst) |

To run one bench at one corner while designing:

```
signoff sim signoff/figlo.toml conv --corner ss_cold
signoff sim signoff/figlo.toml conv --corner ss_cold --schematic
```

Block testbenches live in sim/ and run at one corner with
`tclsh scripts/blocksim.tcl sim/core/core_op.sp ss_cold --cells`; add
`--extracted` for the drawn core (after `signoff extract
signoff/figlo_rfcore.toml figlo_rfcore`) and `NAME=VALUE` to set a deck
parameter. `tclsh scripts/coupling.tcl` lists the extracted coupling from each
LO phase to the input stage's sensitive nets, the tails and the mix nets.

## Ports

| Port | Direction | Notes |
|---|---|---|
| rf_in | input | 50 ohm, AC-coupled on chip, -40 dBm nominal |
| lo_in | input | 50 ohm, AC-coupled on chip, 0 dBm at 2.6 GHz |
| if_p, if_n | output | differential IF, DC-coupled, for 5 kohm and 0.5 pF on each side |
| ib_rf, ib_lo | input | 100 uA each from the supply into a diode-connected NMOS |
| ib_if | input | 50 uA from the supply into a diode-connected NMOS |
| vdd_rf | supply | input stage, tank and quad, 1.08 to 1.32 V, from one rail with vdd_lo and vdd_if or within 60 mV of them |
| vdd_lo | supply | LO splitter and buffers |
| vdd_if | supply | IF amplifier |
| vss_rf | ground | input stage and quad, one pad at each bottom corner of the core, each bonded; ties the substrate through p+ rings |
| vss_lo | ground | LO splitter, polyphase and buffers |
| vss_if | ground | IF amplifier |

The supply and ground pins are separate for each section, so that each
section's current can be measured and the LO port's return current stays off
the input stage's ground. Join the grounds off chip. With 0.5 nH and 0.1 ohm
on each bond, grounds split and both vss_rf pads bonded, the isolation holds
55.8 dB or more at 2.6 GHz and 52.2 dB or more at 5.2 GHz at tt and ff_cold;
with one vss_rf bond it falls to 43.5 dB at 5.2 GHz at ff_cold
(sim/channel/iso_ground.sp, extracted core, doc/design_review.rst, R3-4).

The sections are not independent in DC. The IF pair's gates sit at the
tails, which the tank ties to vdd_rf, and the switches' gates swing to
vdd_lo. Feed the three supply pins from one rail, or from regulators that
stay within 60 mV of each other: with any one pin 60 mV under the other two
at ss_hot and ff_cold, and with vdd_if 60 mV low at fast transistors with
worst-case passives (1.32 V at -40 C, 1.08 V at 85 C), every row that conv
measures still holds (doc/crossings.rst).

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells and the drawn core's parent as xschem schematics and symbols |
| scripts/layout/ | one Magic script for each drawn cell, the KLayout step that adds the resistor marker, and the layout picture |
| scripts/ | block simulation at one corner, LO coupling report, datasheet plots |
| spice/ | hand-written SPICE above the cells: tank inductor and channel |
| benches/ | sign-off benches (plain ngspice decks), their measurement scripts, and the model bench's block decks |
| model/ | the real-number SystemVerilog model, its self-checking testbench and the parameters of each corner |
| sim/ | block testbenches used while designing |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/all.tcl`), their cases, and the planted faults |
| doc/ | datasheet and its plots, design review, changes, design notes, operating points, crossings, quad placement, model sweeps |

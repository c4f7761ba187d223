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
 rf_in ──> figlo_rfin ──tail_p/tail_n──> figlo_quad ──mix_p/mix_n──> figlo_ifamp ──> if_p/if_n
   50 ohm    class-AB       │  tank inductors   │ 16 PMOS switches       R-loaded pair    5k || 0.5p
             micromixer     └── to vdd (Q 8) ───┘        ^
 lo_in ──> figlo_losplit ──lo_p/lo_n──> figlo_polyphase ──ph0..ph270──> 4 x figlo_lobuf ──lo0..lo270
   50 ohm    class-AB + pair       RC one stage, rppd + cap_cmim       self-biased inverters
```

The input stage turns the RF port voltage into two anti-phase currents at the
tails of the switching quad. Each tail is tied to its section supply by a
tank inductor that resonates with the tail capacitance at 5.25 GHz. The quad
commutates each tail current between the IF nodes at twice the LO frequency:
each conducting path is a series pair of PMOS switches gated by two adjacent
LO phases, so it conducts only while both phases are low. The LO buffers keep
each gate low for 46 to 49% of the period, so the paths break before they
make.

## Results

Every row of the specification, judged by `signoff run signoff/figlo.toml` on
the schematic netlists (no layout is drawn yet) at tt, ss_hot, ss_cold and
ff_cold, with 10 fixed mismatch seeds at tt where the row asks for them. The
worst figure and its corner are given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain at tt (function) | at least 6 dB | 16.10 dB | conv, tt |
| Conversion gain | at least 6 dB | 16.10 dB | conv, tt |
| Gain at 2 LO over the response at LO plus IF | at least 25 dB | 51.9 dB | conv, ff_cold |
| LO-to-RF isolation at 2.6 GHz | at least 40 dB | 93.3 dB | iso, ff_cold |
| LO-to-RF isolation at 5.2 GHz | at least 40 dB | 65.6 dB | iso, ss_cold |
| Isolation at 2.6 GHz, worst of 10 seeds | at least 40 dB | 78.8 dB | iso, tt seed 2 |
| Isolation at 5.2 GHz, worst of 10 seeds | at least 40 dB | 65.9 dB | iso, tt seed 6 |
| IF offset, mean plus and minus 3 sigma of 10 seeds | within 25 mV | 16.0 mV | iso, tt |
| S11 at 5.25 GHz | at most -10 dB | -14.0 dB | conv, ss_hot |
| Gain change at -22 dBm | within 1 dB | -0.38 dB | conv, ss_hot |
| Power with bench bias, typical | at most 20 mW | 18.48 mW | conv, tt |
| IIP3, stretch, typical | at least -12 dBm | -7.75 dBm | iip3, tt |
| Phase margin of the buffer self-bias loops | at least 45 deg | 80.1 deg | stab, ff_cold |
| Start-up after a 10 ns supply ramp | at most 100 ns | 41.9 ns | startup, ss_cold |
| Model gain against the transistors | within 0.5 dB | not built | model |

The specification asks for the rows marked extracted to hold on the drawn and
extracted core; that layout and the real-number model are not built yet, and
signoff/pending lists them with the faults still to be planted. The verdict is
therefore SIGNOFF OPEN. The plan's LO budgets that are not met yet (gate low
time, LO amplitude, second harmonic and quadrature) are listed there too, and
doc/design_review.rst gives the runs behind them.

The conversion bench at the corner crossings is recorded in doc/crossings.rst.
One conversion run at ss_cold (three 40 ns transients of the whole channel)
takes 84 s of CPU; a whole `signoff run` takes 3 min 3 s on 8 cores
(17.3 CPU minutes), and the whole of `bash .ci/run` in a fresh clone took 2 min 47 s of wall time on this 8-core machine.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default /opt/pdk), ngspice 45,
xschem 3.4, Tcl 8.6 with tcltest, GNU make, and `signoff`, the project's
sign-off command. `signoff` judges every figure against the specification;
its last line is the verdict, and only `SIGNOFF PASS` is signed off
(`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending).

```
make            # netlist the leaf cells into build/
make test       # project tests, then signoff run on every configuration
```

`make test` is what CI runs (`bash .ci/run` installs what is missing first).
`make sim` runs the conversion bench at the typical corner and prints its
figures, `make iip3` runs the stretch two-tone row into build/iip3.log
(recorded in doc/iip3.rst), `make crossings` runs the conversion bench at the
corner crossings (doc/crossings.rst), and `make plots` redraws the
datasheet's plots from the last sign-off run (it needs gnuplot).

To run one bench at one corner while designing:

```
signoff sim signoff/figlo.toml conv --corner ss_cold
```

Block testbenches live in sim/ and run at one corner with
`tclsh scripts/blocksim.tcl sim/core/core_op.sp ss_cold`.

## Ports

| Port | Direction | Notes |
|---|---|---|
| rf_in | input | 50 ohm, AC-coupled on chip, -40 dBm nominal |
| lo_in | input | 50 ohm, AC-coupled on chip, 0 dBm at 2.6 GHz |
| if_p, if_n | output | differential IF, DC-coupled, for 5 kohm and 0.5 pF on each side |
| ib_rf, ib_lo | input | 100 uA each from the supply into a diode-connected NMOS |
| ib_if | input | 50 uA from the supply into a diode-connected NMOS |
| vdd_rf | supply | input stage, tank and quad, 1.08 to 1.32 V |
| vdd_lo | supply | LO splitter and buffers |
| vdd_if | supply | IF amplifier |
| vss | ground | substrate and ground |

The three supply pins are separate so that each section's current can be
measured and LO supply ripple kept off the RF section. Tie them together where
one supply serves.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells and the drawn core's parent as xschem schematics and symbols |
| scripts/layout/ | one Magic script for each drawn cell, and the KLayout step that adds the resistor marker |
| spice/ | hand-written SPICE above the leaf cells: tank inductor, core, channel |
| benches/ | sign-off benches (plain ngspice decks) and their measurement scripts |
| sim/ | block testbenches used while designing |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/all.tcl`) |
| doc/ | datasheet and its plots, design review, changes, design notes, operating points, crossings |

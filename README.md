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

RESULTS_TABLE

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
figures, and `make iip3` runs the stretch two-tone row and records it in
build/iip3.log.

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
| cells/ | leaf cells as xschem schematics and symbols |
| scripts/draw/ | drawing scripts that generate the label-style schematics in cells/ |
| spice/ | hand-written SPICE above the leaf cells: tank inductor, core, channel |
| benches/ | sign-off benches (plain ngspice decks) and their measurement scripts |
| sim/ | block testbenches used while designing |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/all.tcl`) |
| doc/ | design review, changes, design notes, operating points |

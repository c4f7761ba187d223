FIGLO datasheet
===============

FIGLO converts a 5.15 to 5.35 GHz 802.11a channel to a differential zero-IF
output with its LO at half the RF. A class-AB input stage drives a switching
quad of 16 PMOS switches through two tank inductors, the quad commutates the
tail currents at twice the LO frequency, and an R-loaded pair drives the
baseband filter. The LO path splits a single 50 ohm LO into four quadrature
phases, and each buffer squares its phase up and ends in a NAND closed on
the complementary gate, so the switches break before they make. The input
stage and the
quad are one drawn cell, figlo_rfcore, and every figure below is taken with
that cell extracted.

Conditions
----------

=======================  =====================================================
Condition                Value
=======================  =====================================================
Supplies                 vdd_rf, vdd_lo, vdd_if 1.08 to 1.32 V, 1.2 V typical,
                         from one rail or within 60 mV of each other
Temperature              -40 to 85 C
Corners                  tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C),
                         ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C);
                         resistors and capacitors at their worst-case models
                         on the slow corners and best-case on the fast one
RF input                 5.25 GHz from 50 ohm, -40 dBm unless stated
LO input                 2.6 GHz at 0 dBm from 50 ohm
IF output                50 MHz into 5 kohm and 0.5 pF on each of if_p, if_n
Bias                     100 uA into ib_rf and ib_lo, 50 uA into ib_if
=======================  =====================================================

Performance
-----------

Each figure comes from ``signoff run signoff/figlo.toml`` with figlo_rfcore
extracted and the LO path and IF amplifier as schematics, except the rows
over mismatch and the IIP2, which ``signoff run
signoff/figlo_mismatch.toml`` judges on the schematic over 10 seeds at tt. The
gain is the differential IF voltage over the RF port voltage, and a power in
dBm is the power available from the 50 ohm source.

============================================================================================================  ============  ===================  ================  ==============================
Parameter                                                                                                     Typical (tt)  Worst corner         Limit             Bench
============================================================================================================  ============  ===================  ================  ==============================
Conversion gain                                                                                               17.08 dB      14.85 dB (ss_hot)    at least 6 dB     conv
Gain at 2 LO over the LO plus IF response                                                                     59.4 dB       53.2 dB (ss_cold)    at least 25 dB    conv
LO-to-RF isolation at 2.6 GHz                                                                                 122.9 dB      115.5 dB (ff_cold)   at least 40 dB    iso
LO-to-RF isolation at 5.2 GHz                                                                                 103.9 dB      75.8 dB (ss_cold)    at least 40 dB    iso
Isolation at 2.6 GHz, worst of 10 seeds                                                                       102.3 dB                           at least 40 dB    iso, tt
Isolation at 5.2 GHz, worst of 10 seeds                                                                       77.8 dB                            at least 40 dB    iso, tt
IF offset, mean and 3 sigma of 10 seeds                                                                       -16.2/+17.6                        within 25 mV      iso, tt
S11 at 5.25 GHz                                                                                               -12.90 dB     -12.37 dB (ss_hot)   at most -10 dB    conv
Gain change at -22 dBm                                                                                        -0.24 dB      -0.25 dB (ss_cold)   within 1 dB       conv
IIP3, tones at 5.25 and 5.26 GHz                                                                              -6.32 dBm                          at least -12 dBm  iip3 (stretch), extracted core
Supply power with bench bias                                                                                  17.12 mW                           at most 20 mW     conv, tt
LO buffer loop phase margin                                                                                   64.5 deg      64.5 deg (tt)        at least 45 deg   stab
Start-up after a 10 ns supply ramp (LO gates switching, IF common mode within 10 mV; the gain settles later)  16.9 ns       28.0 ns (ss_cold)    at most 100 ns    startup
Model gain less the transistors' gain                                                                         -0.005 dB     -0.005 dB (ff_cold)  within 0.5 dB     model
============================================================================================================  ============  ===================  ================  ==============================

Supply currents at tt with the LO on (conv, extracted core): input stage and
core 2.18 mA, LO path 10.55 mA, IF amplifier 1.53 mA, bias included. The
two-tone IIP2 with tones of -30 dBm at 5.25 and 5.26 GHz is +21.14 dBm for the
worst of 10 seeds (iip2, tt, schematic), against the project's +30 dBm
(doc/iip2.rst).

Pins
----

============  =========  ==========================================================
Pin           Direction  Description
============  =========  ==========================================================
rf_in         input      RF, 50 ohm, AC-coupled on chip
lo_in         input      LO, 50 ohm, AC-coupled on chip, 0 dBm at 2.6 GHz
if_p, if_n    output     differential IF, DC-coupled, for 5 kohm and 0.5 pF a side
ib_rf         input      100 uA from the supply into a diode-connected NMOS
ib_lo         input      100 uA from the supply into a diode-connected NMOS
ib_if         input      50 uA from the supply into a diode-connected NMOS
vdd_rf        supply     input stage, tank and quad
vdd_lo        supply     LO splitter, polyphase and buffers
vdd_if        supply     IF amplifier
vss_rf        ground     input stage and quad; ties the substrate under the core
vss_lo        ground     LO path
vss_if        ground     IF amplifier
============  =========  ==========================================================

Operation
---------

You feed the RF and LO ports from 50 ohm sources; both are AC-coupled on
chip, so no bias network is needed at either port. Push the three bias
currents into ib_rf, ib_lo and ib_if from the supply, for example from a PMOS
mirror with 0.15 V or more of headroom below vdd. The IF outputs are
DC-coupled and sit at 0.86 V (ss_hot) to 1.11 V (ff_cold) (sim/ifamp/ifamp_op.sp),
so the baseband filter's input must accept that common mode.

The RF is converted with the LO at half its frequency: an input at
2 fLO + fIF appears at fIF. Keep the LO at (fRF - fIF) / 2 as you tune the
channel. The LO buffers drive the quad's gates rail to rail. Complementary
gates are never both below the switches' conduction level: the gap is
14.8 ps (ff_cold) to 56.5 ps (ss_cold), 14.0 ps or more with vdd_lo 60 mV
low, and each gate lies below the level for 43.4 to 43.6% of the period at
tt, 37.6 to 38.0% at ss_hot, 34.9 to 35.4% at ss_cold and 46.0 to 46.3% at
ff_cold, whatever the LO level within 3 dB (startup, extracted core). The
four phases are 90 degrees apart within 0.3 degrees at tt and 6.3 degrees at
ss_cold (conv). README.md gives the timing of every case.

Return each section to its own ground pin (vss_rf, vss_lo, vss_if) and join
them off chip. The LO port returns 6.3 mA peak through the splitter, and a
bond shared by the LO and RF sections drops the isolation to about 23 dB
(sim/channel/iso_ground.sp, doc/design_review.rst, L1). Bond both vss_rf
pads: with one vss_rf bond the isolation at 5.2 GHz falls to 43.5 dB at
ff_cold (R3-4). These bond runs were made with the earlier LO path and
20 um switches and were not run again.

Real-number model
-----------------

model/figlo.sv is a real-number SystemVerilog model of the channel for
simulating FIGLO inside a receiver. It band-passes the RF port voltage,
applies the cascade's third-order compression, multiplies by the LO at twice
its frequency (and, weaker, at its fundamental), low-passes the product at
the IF amplifier's pole and adds the IF offset. It also returns the LO
leakage that appears at the RF port.

============  =========  ============================================================
Port          Direction  Description
============  =========  ============================================================
rf            real in    RF port voltage (V)
lo_phase      real in    LO phase in cycles, fLO t for a steady LO; the LO is at 0 dBm
if_diff       real out   v(if_p) - v(if_n) into the baseband load (V)
rf_leak       real out   LO leakage at the RF port terminated in 50 ohm (V)
============  =========  ============================================================

Every parameter comes from block runs on the transistors, made by the model
bench (benches/model/model.tcl) at each corner. model/params/figlo_CORNER.svh
holds one corner's set as a macro, written by that bench in the last sign-off
run and copied by ``make model-params``.

================  ===============================================================================
Parameter         Meaning, and the block run that gives it
================  ===============================================================================
RF_HZ, FUND_HZ    5.25 and 2.65 GHz, where the gains below were measured
IF_HZ             50 MHz, the IF of those runs
FRONT_GAIN_DB     input stage and core, IF amplifier's input over the port voltage (front run)
FRONT_FUND_DB     the same for an input at LO plus IF (front run at 2.65 GHz)
FRONT_IIP3_V      third-order intercept of the same, port peak volts (two tones, -25 dBm each)
IFAMP_GAIN_DB     IF amplifier alone at 50 MHz with the baseband load (ifamp run)
IFAMP_POLE_HZ     its output pole (AC run)
IFAMP_IIP3_V      its intercept at its input, differential peak volts (two tones)
TANK_HZ, TANK_Q   band-pass through the front gains at 5.15, 5.25 and 5.35 GHz, LO tracking
LEAK_LO_V         port voltage at fLO with the port terminated (front run)
LEAK_2LO_V        the same at 2 fLO
OFFSET_V          IF offset: the core's through the IF amplifier's DC gain, plus its own
================  ===============================================================================

To use the model, include the parameter file and pass its macro:

.. code-block:: systemverilog

   `include "figlo_tt.svh"

   figlo #(`FIGLO_PARAMETERS) mixer (
       .rf(rf_port), .lo_phase(lo_cycles), .if_diff(if_out), .rf_leak(leak));

``FIGLO_ZIN_RE_OHM`` and ``FIGLO_ZIN_IM_OHM`` give the input impedance at
5.25 GHz, so that a source of available power P and 50 ohm drives the port
with a peak of sqrt(8 50 P) Zin / (Zin + 50). The model samples its inputs and
updates its outputs every STEP_PS (1 ps by default), half a step after the
step on which you drive them, so keep your RF source on a 1 ps grid or set
STEP_PS to yours. The parameters have no defaults, so an incomplete set does
not compile.

The model is a memoryless cubic with one band-pass and one IF pole. It holds
for inputs up to about its 1 dB compression point, for RF within the band
that its band-pass was fitted to, and with the LO at 0 dBm. It carries no
noise, no image from other LO harmonics, no dependence of leakage and offset
on LO power, and no start-up: its outputs are valid from the first step.
Its gain change at -22 dBm is 0.04 to 0.05 dB larger than the transistors',
because the input stage loses almost no gain to one tone while it still makes
third-order products under two (doc/design_notes.rst, real-number model).

The model bench prints the model's own figures beside the channel's gain on
the transistors at each corner (``signoff run signoff/figlo.toml``, model
bench, extracted core):

=======  ==========  ===========  =============  ===============  ================  ==============  =============  =========
Corner   Model gain  Transistors  gain_error_db  Rejection,       Gain change at    Isolation 2.6   IF offset,     IIP3,
                                                 model / conv     -22 dBm, model /  / 5.2 GHz,      model / iso    model
                                                                  conv              model
=======  ==========  ===========  =============  ===============  ================  ==============  =============  =========
tt       17.078 dB   17.082 dB    -0.005 dB      59.4 / 59.4 dB   -0.29 / -0.24 dB  120.8 / 103.7   0.01 / 0.01    -7.30 dBm
                                                                                    dB              mV
ss_hot   14.845 dB   14.849 dB    -0.004 dB      58.3 / 58.4 dB   -0.25 / -0.21 dB  124.6 / 78.0    0.20 / 0.20    -6.64 dBm
                                                                                    dB              mV
ss_cold  17.191 dB   17.195 dB    -0.004 dB      53.2 / 53.2 dB   -0.29 / -0.25 dB  123.7 / 75.8    0.16 / 0.16    -7.36 dBm
                                                                                    dB              mV
ff_cold  17.089 dB   17.094 dB    -0.005 dB      55.6 / 55.6 dB   -0.26 / -0.21 dB  114.2 / 85.1    -0.27 / -0.27  -6.82 dBm
                                                                                    dB              mV
=======  ==========  ===========  =============  ===============  ================  ==============  =============  =========

The testbench model/figlo_tb.sv checks the model against its own parameters:
the gain at 50 MHz for a 5.25 GHz tone with the LO at 2.6 GHz, the rejection
at 2.65 GHz, the gain change at -22 dBm, the two-tone intercept, and the
leakage and offset with the LO alone. It ends with ``figlo_tb: PASS`` and
fails on any NaN or infinite output. Run it with any parameter file named
figlo_params.svh:

.. code-block:: sh

   cp model/params/figlo_tt.svh build/figlo_params.svh
   iverilog -g2012 -I build -o build/figlo_tb.vvp model/figlo.sv model/figlo_tb.sv
   vvp -n build/figlo_tb.vvp
   vvp -n build/figlo_tb.vvp +rf_hz=5.3e9 +lo_hz=2.625e9 +dbm=-30

Layout
------

figlo_rfcore is drawn by scripts/layout/figlo_rfcore.tcl from figlo_rfin and
figlo_quad, with the LO bundle entering at the top and the RF at the bottom
on one axis of symmetry (doc/quad_placement.rst).

.. image:: plots/figlo_rfcore_layout.png

The waveform plots and the gain curves are made by ``make plots``
(scripts/plots.tcl, with gnuplot) from the last sign-off run and from
``make sweeps``; the layout picture by ``make layout-plot``.

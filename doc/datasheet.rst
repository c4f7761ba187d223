FIGLO datasheet
===============

FIGLO converts a 5.15 to 5.35 GHz 802.11a channel to a differential zero-IF
output with its LO at half the RF. The figures below come from
``signoff run signoff/figlo.toml`` with the drawn input stage and quad
(figlo_rfcore) extracted and the LO path and IF amplifier as schematics, at
tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C), with the RF at 5.25 GHz, the LO at
2.6 GHz and 0 dBm, and the IF at 50 MHz into 5 kohm and 0.5 pF per side.

Performance
-----------

==========================================  ==============  ==============  ==================
Parameter                                   Typical (tt)    Worst corner    Limit
==========================================  ==============  ==============  ==================
Conversion gain, IF over RF port voltage    13.6 dB         13.6 dB (ss)    at least 6 dB
Gain at 2 LO over LO plus IF response       60.0 dB         53.1 dB (ff)    at least 25 dB
LO-to-RF isolation at 2.6 GHz               102.2 dB        96.6 dB (ff)    at least 40 dB
LO-to-RF isolation at 5.2 GHz               77.6 dB         67.7 dB (ss)    at least 40 dB
IF offset, 3 sigma band of 10 seeds         -6.7/+8.4 mV                    within 25 mV
S11 at 5.25 GHz                             -12.5 dB        -12.1 dB (ss)   at most -10 dB
Gain change at -22 dBm                      -0.12 dB        -0.19 dB (ss)   within 1 dB
IIP3 (tones at 5.25 and 5.26 GHz)           -5.48 dBm                        at least -12 dBm
Supply power with bench bias                18.72 mW                        at most 20 mW
Start-up after a 10 ns supply ramp          16.1 ns         42.7 ns (ss)    at most 100 ns
==========================================  ==============  ==============  ==================

The IIP3 is the stretch row, run on the schematic by ``make iip3``
(doc/iip3.rst). The worst corners are ss_hot for gain, S11 and gain change,
ss_cold for isolation at 5.2 GHz and start-up, and ff_cold for rejection and
isolation at 2.6 GHz.

Supply currents at tt with the LO on (conv bench): input stage and core
2.53 mA, LO path 11.64 mA, IF amplifier 1.44 mA, plus 250 uA of bias into
ib_rf, ib_lo and ib_if.

Operation
---------

You feed the RF and LO ports from 50 ohm sources; both are AC-coupled on
chip. Return each section to its own ground pin (vss_rf, vss_lo, vss_if)
and join them off chip: a bond shared by the LO and RF sections drops the
isolation to about 24 dB (doc/design_review.rst, L1). Push 100 uA into ib_rf
and ib_lo and 50 uA into ib_if from the supply.
The IF outputs are DC-coupled and sit at 0.76 V (ss_cold) to 1.02 V
(ff_cold), so the baseband filter's input must accept that common mode.

The LO buffers drive the quad's PMOS gates rail to rail. Each gate is low for
44.9 to 49.4% of the LO period, depending on the corner, and the four phases
are 90 degrees apart within 4.1 degrees at tt (startup bench).

.. image:: plots/lo_gates_tt.png

.. image:: plots/lo_gates_ss_cold.png

The IF output at -22 dBm shows the 50 MHz tone with the 5.25 GHz port voltage
behind it.

.. image:: plots/if_output_tt.png

The plots are made by ``make plots`` (scripts/plots.tcl, with gnuplot) from
the waveform tables of the last sign-off run.

Model sweeps
============

Two records are too long for the transistors in CI, so ``make sweeps`` runs
them on the real-number model at tt (model/params/figlo_tt.svh, from the model
bench of the last sign-off run) and checks each curve against three channel
transients on the transistors (sim/channel/point.sp through
scripts/blocksim.tcl, extracted core, 40 ns window after 20 ns). Each model
point is one run of the testbench's point mode (model/figlo_tb.sv, 200 ns
window after 20 ns).

The records below were made on the design before the quad's switches were
narrowed to 10 um and the LO path was redesigned, when the channel gained
13.6 dB at tt. They were not run again on the present design, whose gain
at tt is 17.2 dB.

Gain against RF frequency
-------------------------

The RF steps from 5.15 to 5.35 GHz in 10 MHz steps at -40 dBm with the LO
tracking at (fRF - 50 MHz) / 2, so the IF stays at 50 MHz. The model's
band-pass is fitted by the model bench to the front's gains at 5.15, 5.25 and
5.35 GHz, so the transistors are checked between those frequencies.

==========  ==========  ===========  ======================
RF (GHz)    Model (dB)  Transistors  Model less transistors
==========  ==========  ===========  ======================
5.15        13.326
5.20        13.493      13.493 dB    0.000 dB
5.25        13.645      13.645 dB    0.000 dB
5.30        13.780      13.780 dB    0.000 dB
5.35        13.898
==========  ==========  ===========  ======================

The gain rises by 0.57 dB across the band because the input stage's
band-pass peaks above it (5.62 GHz with a Q of 2.7 at tt). The first
model took its band-pass from an AC run of the input stage with the LO held
(one switch path on): that gave 5.62 GHz with a Q of 1.5, a curve that rose
by only 0.2 dB, and errors of +0.20 dB at 5.15 GHz and -0.17 dB at 5.35 GHz
against the transistors. An AC run with the LO held does not see how the
switching loads the tails, and the difference was not traced further. The
front runs at the band edges are two more 40 ns channel transients, which the
model bench runs beside its other block runs.

.. image:: plots/gain_frequency.png

Gain against input power
------------------------

One tone at 5.25 GHz with the LO at 2.6 GHz, from -40 dBm up in 1 dB steps
until the model has compressed 3 dB past its 1 dB point. The model compresses
1 dB at -14.56 dBm available. The third transistor point is at -15 dBm, the
model's 1 dB point rounded.

============  ==========  ===========  ======================
Input (dBm)   Model (dB)  Transistors  Model less transistors
============  ==========  ===========  ======================
-40           13.645      13.645 dB    0.000 dB
-22           13.477      13.523 dB    -0.046 dB
-15           12.754      12.805 dB    -0.051 dB
============  ==========  ===========  ======================

The transistors lose 0.84 dB at -15 dBm, so their 1 dB point lies near
-14.4 dBm. At -22 dBm the model compresses 0.05 dB more than the
transistors (doc/design_notes.rst, real-number model). Beyond about -11 dBm
the cubic nears its clamp and the model is no longer a fit: the channel
transient at -8 dBm gives 9.85 dB where the model gives 8.82 dB
(benches/model/channel.sp with a 20 ns window, tt, run while the compression
was fitted).

.. image:: plots/gain_power.png

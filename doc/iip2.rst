Second-order intercept
======================

Two strong in-band tones beat to a product at their spacing, which lands in
the baseband of a zero-IF receiver. FIGLO states a two-tone IIP2 of at least
+30 dBm for the worst of the 10 mismatch seeds at tt on the schematic. The row
is the project's own and lives in signoff/figlo_mismatch.toml beside the
specification's mismatch rows.

Bench
-----

benches/iip2.sp drives the whole channel (figlo) from a 50 ohm source with
two tones at 5.25 and 5.26 GHz of -30 dBm available power each, with the LO
at 2.6 GHz and 0 dBm and the baseband filter's input load on if_p and if_n.
The wanted outputs fall at 50 and 60 MHz and the second-order product at
10 MHz. Each run is 130 ns long and the DFT uses the last 100 ns, which holds
whole periods of every tone and product. The deck makes four runs over the
same window: both tones, the 5.25 GHz tone alone, the 5.26 GHz tone alone,
and the LO alone.

The 10 MHz bin of any one run holds more than the product. Each tone's output
at 50 or 60 MHz still settles in the window, and its spread reaches the
10 MHz bin (3 to 7 uV at tt); the LO path's and IF nodes' own settling adds
a term that every run shares (about 1.6 uV at tt). Written as phasors,
the two-tone run is X12 = L + S1 + S2 + P, each one-tone run X1 = L + S1 and
X2 = L + S2, and the LO-only run X0 = L, so the product is taken as
P = X12 - X1 - X2 + X0. Each spread is linear in its own tone and cancels, and
so does the shared term.

The measure (benches/measure/measure.tcl, iip2) prints these figures:

==================  ================================================================
Figure              Meaning
==================  ================================================================
pin_dbm             available power per tone, from the source's open-circuit voltage
wanted_low_mv       differential IF amplitude at 50 MHz, two tones
wanted_high_mv      differential IF amplitude at 60 MHz, two tones
product_uv          magnitude of X12 - X1 - X2 + X0 at 10 MHz
floor_uv            the larger magnitude of the same combination at 20 and 30 MHz
floor_margin_db     product over floor
iip2_dbm            pin_dbm plus the wanted output over the product, in dB
==================  ================================================================

The two wanted outputs, and the two tones' powers, are combined as geometric
means, because the product grows with the product of the two tone amplitudes.
No second-order product falls at 20 or 30 MHz (they are fourth and sixth
order), so the combination there is what the bench reads with the effect
absent. The measure refuses the figure, and exits non-zero without printing
iip2_dbm, when the floor lies less than 10 dB under the product. It also
fails when a one-tone run's own output differs from the two-tone run's by
more than 1 dB or carries over 1% of the other tone's output, when the
LO-only run carries a wanted output, and when the four windows differ.

Run the row with::

    signoff sim signoff/figlo_mismatch.toml iip2 --corner tt
    signoff sim signoff/figlo_mismatch.toml iip2 --corner tt --samples 0

The first runs the 10 seeds on several cores, so run nothing else beside it.

Time step
---------

The combination cancels the four runs' solver errors only when all four runs
take the same time points. With a 5 ps maximum step the solver cuts steps
wherever each run's waveform asks, and the floor is set by that. These trials
ran at tt on the schematic without mismatch, at the commit before the switches
were narrowed (20 um switches, the earlier LO path), with the four-run
measure:

=============================  ===========  ==========  ==========
Step and tolerance             Product      Floor       CPU
=============================  ===========  ==========  ==========
5 ps, reltol 1e-4              3.86 uV      5.26 uV     5.4 min
4 ps, reltol 1e-4              2.80 uV      10.4 uV     5.2 min
3.125 ps, reltol 1e-4          2.77 uV      0.91 uV     6.3 min
2.5 ps, reltol 1e-4            2.69 uV      0.86 uV     7.4 min
5 ps, reltol 1e-5              3.03 uV      1.18 uV     13.7 min
=============================  ===========  ==========  ==========

The deck uses 2.5 ps, the step of the conversion bench, which the solver
never has to cut. Tightening reltol reaches the same floor at twice the CPU.
In that trial the product without mismatch (2.69 uV, an IIP2 of about
+54 dBm) lay 9.96 dB over the floor, just under the 10 dB that the measure
asks, so it was refused. The systematic part of the channel's product is
therefore under about 3 uV, and the seeds' products, several times larger,
are measured.

Results
-------

Runs at tt on the schematic with the earlier input stage, whose tails
carried 0.94 and 1.30 mA (every cell as its schematic, signoff sim of
signoff/figlo_mismatch.toml):

======  ===========  ==============  ==========  ========  ===========
Seed    Wanted       Product         Floor       Margin    IIP2
======  ===========  ==============  ==========  ========  ===========
none    45.4 mV      5.15 uV         6.48 uV     -2.0 dB   refused
1       45.9 mV      42.8 uV         1.92 uV     27.0 dB   30.58 dBm
2       44.8 mV      13.8 uV         3.99 uV     10.8 dB   40.20 dBm
3       44.4 mV      8.67 uV         5.49 uV     4.0 dB    refused
4       44.9 mV      44.7 uV         2.81 uV     24.0 dB   30.03 dBm
5       45.8 mV      68.2 uV         6.76 uV     20.1 dB   26.52 dBm
6       44.2 mV      34.6 uV         5.19 uV     16.5 dB   32.11 dBm
7       46.3 mV      49.8 uV         9.38 uV     14.5 dB   29.35 dBm
8       44.9 mV      5.93 uV         5.61 uV     0.5 dB    refused
9       43.4 mV      18.8 uV         6.12 uV     9.7 dB    refused
10      45.4 mV      9.02 uV         4.10 uV     6.8 dB    refused
======  ===========  ==============  ==========  ========  ===========

The wanted column is the 50 MHz output. The row is missed: the worst measured
seed gives 26.52 dBm (seed 5) and seed 7 gives 29.35 dBm, against at least
+30 dBm, and four seeds are refused, so the row reads as not measured. The
refused seeds are those with the smallest products (5.9 to 18.8 uV, which
would be 38 to 48 dBm), so the refusals hide good seeds, not bad ones.
Without mismatch the product (5.15 uV) is no larger than the settling floor,
so the systematic part at tt on the schematic is under about 5 uV, and the
product of the failing seeds (up to 68 uV) comes from mismatch. These runs do
not separate the input stage's tail imbalance from the switches' and the IF
pair's mismatch.

The run without mismatch took 113 CPU seconds. The 10 seeds took 18.0 CPU
minutes (1080 s) and 3 min 38 s of wall time, against a budget of about
15 CPU minutes.

With the balanced input stage, whose tails carry equal current at every
corner, the 10 seeds of ``make test`` (signoff run of
signoff/figlo_mismatch.toml, tt, schematic) read:

======  ==============  ==========  ========  ===========
Seed    Product         Floor       Margin    IIP2
======  ==============  ==========  ========  ===========
1       79.3 uV         4.55 uV     24.8 dB   24.97 dBm
2       19.0 uV         4.38 uV     12.7 dB   37.62 dBm
3       27.6 uV         3.11 uV     19.0 dB   33.63 dBm
4       53.0 uV         6.08 uV     18.8 dB   28.18 dBm
5       51.5 uV         4.14 uV     21.9 dB   28.65 dBm
6       22.6 uV         4.96 uV     13.2 dB   35.63 dBm
7       68.3 uV         4.34 uV     23.9 dB   25.71 dBm
8       15.6 uV         5.20 uV     9.6 dB    refused
9       13.9 uV         3.76 uV     11.4 dB   39.66 dBm
10      45.3 uV         7.43 uV     15.7 dB   29.89 dBm
======  ==============  ==========  ========  ===========

The balanced tails did not lift the worst seed: it is now 24.97 dBm (seed 1),
and five of the nine measured seeds lie under +30 dBm. The products spread
over the seeds as before, so mismatch, not the tails' systematic imbalance,
sets the figure. The row stays open in signoff/pending with this figure.

With the 10 um switches, the new splitter and polyphase, the buffers'
non-overlap stage and the PMOS bleeds beside the IF amplifier's loads, the
10 seeds of ``signoff run signoff/figlo_mismatch.toml`` (tt, schematic, four
runs a seed on a 2.5 ps step) read:

======  ===========  ==============  ==========  ========  ===========
Seed    Wanted       Product         Floor       Margin    IIP2
======  ===========  ==============  ==========  ========  ===========
1       64.7 mV      85.61 uV        2.21 uV     31.7 dB   27.54 dBm
2       67.5 mV      14.40 uV        2.34 uV     15.8 dB   43.39 dBm
3       62.7 mV      84.53 uV        2.99 uV     29.0 dB   27.38 dBm
4       63.6 mV      28.71 uV        2.33 uV     21.8 dB   36.88 dBm
5       64.3 mV      45.52 uV        3.81 uV     21.6 dB   32.97 dBm
6       63.4 mV      98.71 uV        6.24 uV     24.0 dB   26.12 dBm
7       62.1 mV      171.8 uV        4.67 uV     31.3 dB   21.14 dBm
8       64.9 mV      94.32 uV        6.20 uV     23.6 dB   26.72 dBm
9       64.8 mV      45.40 uV        2.47 uV     25.3 dB   33.07 dBm
10      66.3 mV      61.37 uV        6.46 uV     19.6 dB   30.64 dBm
======  ===========  ==============  ==========  ========  ===========

The row is missed: the worst seed gives +21.14 dBm (seed 7) against the
project's +30 dBm, and five of the ten seeds lie under it. Every seed is
measured, with its product 15.8 dB or more over its floor. With mismatch
the floor bins carry the seeds' own fourth-order products (2 to 7 uV), so
the floor grows with the product. Without mismatch the product is 1.10 uV
(+65.3 dBm), under its 2.81 uV floor (below), so the products are the
mismatch's.

Contributors
------------

``make iip2-rank`` moves the threshold of one device at a time by 5 mV
(``alter`` of the instance's delvto after every reset, on the schematic at
tt without mismatch), runs the four-run bench for each, and ranks each kind
of device by the spread of the 10 MHz product that its mismatch gives: the
change of the complex product from the unshifted run's, scaled to the kit's
threshold sigma of one instance (3.9 mV um for lv NMOS and 2.2 mV um for lv
PMOS over the square root of W L) and summed in power over the instances of
that kind. The run was made with the 10 um switches and the new splitter and
polyphase, before the buffers gained their non-overlap stage (the buffer
case moved the old buffer's last NMOS, 22 um):

============  ==========  ========  ==========  ========  ===========  ==========
Case          Product     Floor     Change      Sigma     Instances    Spread
============  ==========  ========  ==========  ========  ===========  ==========
none          0.309 uV    0.049 uV
if_pair       13.366 uV   0.360 uV  13.676 uV   2.42 mV   18           28.07 uV
switch_upper  0.588 uV    0.069 uV  0.279 uV    1.93 mV   8            0.304 uV
switch_lower  0.452 uV    0.058 uV  0.143 uV    1.93 mV   8            0.156 uV
buffer_lo0    0.473 uV    0.074 uV  0.164 uV    2.31 mV   4            0.151 uV
input_cs      0.251 uV    0.307 uV  0.059 uV    1.71 mV   2            0.028 uV
input_cg      0.283 uV    0.047 uV  0.027 uV    1.71 mV   2            0.013 uV
============  ==========  ========  ==========  ========  ===========  ==========

In that run the IF pair set the product, with 92 times the upper switches'
spread and about 190 times one buffer's.

The same ranking on the final design, with the buffers' non-overlap stage
and the IF amplifier's PMOS bleeds (the buffer case moves the NAND's 32 um
NMOS on the sliced phase):

============  ==========  ========  ==========  ========  ===========  ==========
Case          Product     Floor     Change      Sigma     Instances    Spread
============  ==========  ========  ==========  ========  ===========  ==========
none          1.099 uV    2.807 uV
if_pair       14.68 uV    3.334 uV  15.67 uV    2.42 mV   18           32.16 uV
switch_lower  3.413 uV    3.265 uV  2.333 uV    1.93 mV   8            2.546 uV
buffer_lo0    1.872 uV    2.963 uV  0.839 uV    1.91 mV   4            0.642 uV
input_cs      1.002 uV    2.467 uV  1.270 uV    1.71 mV   2            0.614 uV
switch_upper  0.761 uV    2.979 uV  0.376 uV    1.93 mV   8            0.410 uV
input_cg      1.265 uV    2.908 uV  0.532 uV    1.71 mV   2            0.257 uV
============  ==========  ========  ==========  ========  ===========  ==========

The IF pair still sets the product, with 12.6 times the lower switches'
spread. With the bleeds its drains sit 0.33 V over its sources at tt, against
0.24 V before, and its sensitivity fell 3.4 times (15.7 against 53.6 uV for
5 mV on one instance), which the 10 seeds bear out (+21.1 to +43.4 dBm,
against +10.3 to +25.0 dBm before). Its spread of 32 uV against the 64 mV
wanted output is +36 dBm at one sigma. The common-mode 10 MHz at the IF
pair's gates, which a mismatched pair turns into a differential product, was
not measured. The mend is a larger or interleaved IF pair, or a lower
common-mode product at the mix nets; the IF pair's sizes were not changed.

The floor is 2.81 uV at tt without mismatch, against the 1.5 uV asked and
0.049 uV with the buffers before their non-overlap stage. The likely cause,
not checked, is that the NAND's fast edges make the solver cut the 2.5 ps
step where each run's waveform asks. The seeds' products lie 15.8 to 31.7 dB
over their floors, so they are measured, and the miss is listed in
signoff/pending (plan:iip2_floor).

With the earlier buffers the product without mismatch was 0.31 uV over a
floor of 0.049 uV, an IIP2 of +75.0 dBm.

Corner crossings
================

Before the corners count as closed, each block's shortest bench is run once,
outside CI, at the crossings that the specification's ranges allow. ``make
crossings`` runs conv, iso, stab and startup with the drawn core extracted
(build/extracted/figlo_rfcore.spice) and the other cells as schematics, with
the same stimulus and measurement scripts as sign-off. The results below are
from that run.

=============  ==============================================
Crossing       Process, passives, supply, temperature
=============  ==============================================
ff_hot_low     ff, best-case passives, 1.08 V, 85 C
ss_cold_bcs    ss, best-case passives, 1.08 V, -40 C
ff_cold_wcs    ff, worst-case passives, 1.32 V, -40 C
=============  ==============================================

Conversion (conv)
-----------------

=============  =========  ========  =========  ==============  ==========
Crossing       Gain (dB)  S11 (dB)  Rejection  Gain change at  Power (mW)
                                    (dB)       -22 dBm (dB)
=============  =========  ========  =========  ==============  ==========
ff_hot_low     10.76      -12.22    62.3       -0.20           16.35
ss_cold_bcs    15.08      -12.66    60.7       -0.14           14.83
ff_cold_wcs    15.27      -12.89    57.1       -0.35           22.64
=============  =========  ========  =========  ==============  ==========

Isolation and offset (iso, no mismatch)
---------------------------------------

=============  ================  ================  ===========  ===============
Crossing       2.6 GHz (dB)      5.2 GHz (dB)      Offset (mV)  Common-mode
                                                                ripple (mV)
=============  ================  ================  ===========  ===============
ff_hot_low     104.3             85.8              0.73         0.51
ss_cold_bcs    107.9             70.9              2.30         3.49
ff_cold_wcs    99.3              69.4              -1.40        4.92
=============  ================  ================  ===========  ===============

LO buffers (stab and startup)
-----------------------------

=============  ============  ==========  ==============  ============  ===============
Crossing       Phase margin  Start-up    Gate low time   Worst edge    Quadrature
               (deg)         (ns)        (%)             (ps)          error (deg)
=============  ============  ==========  ==============  ============  ===============
ff_hot_low     82.6          13.0        49.1 to 49.7    30.9          2.8
ss_cold_bcs    79.7          39.6        44.3 to 45.1    45.7          7.6
ff_cold_wcs    81.0          9.6         48.6 to 49.3    20.5          10.4
=============  ============  ==========  ==============  ============  ===============

Every specification row that these benches measure holds at the three
crossings. The power row is set at the typical corner only, so the 22.64 mW
at ff_cold_wcs is not judged. Two of the plan's budgets are missed here as
they are at the sign-off corners: the gain falls to 10.76 dB at ff_hot_low,
under the 12 dB that the plan asks of the extracted core at the sign-off
corners (the row asks 6 dB), and at ss_cold_bcs the gates are low for only
44.3 to 45.1% with 45.7 ps edges, against 46 to 49% and 40 ps. Both are
listed in signoff/pending. No block stopped working, so no case was added as
a row of the project's own configuration.

Before the damping resistor across the tank was added, ff_cold_wcs
compressed by 1.20 dB at -22 dBm on the schematic (doc/design_notes.rst).

Supply skew
-----------

The three supply pins may come from separate regulators of one rail, so
``make crossings`` also runs conv and startup with one pin 60 mV under the
other two (deck parameters skew_rf, skew_lo and skew_if) at ss_hot and
ff_cold, with the drawn core extracted. The gap is the break-before-make gap
at the switches' conduction level, worst of the two complementary pairs.

=========  =======  =========  ========  =========  ==============  ==========  ============
Corner     Low pin  Gain (dB)  S11 (dB)  Rejection  Gain change at  Gap, conv   Gap, startup
                                         (dB)       -22 dBm (dB)    (ps)        (ps)
=========  =======  =========  ========  =========  ==============  ==========  ============
ss_hot     vdd_rf   13.98      -12.71    67.8       -0.13           2.5         2.4
ss_hot     vdd_lo   13.35      -12.75    66.6       -0.23           -7.5        -5.1
ss_hot     vdd_if   13.28      -12.72    67.5       -0.45           -4.8
ff_cold    vdd_rf   14.09      -12.86    51.8       -0.08           -7.0        -7.6
ff_cold    vdd_lo   13.52      -12.83    53.3       -0.10           -13.2       -13.9
ff_cold    vdd_if   13.62      -12.84    51.8       -0.23           -9.9
=========  =======  =========  ========  =========  ==============  ==========  ============

Every row that conv measures holds with any one pin 60 mV low. The IF pin
low costs the most compression (-0.45 dB at ss_hot), because the IF pair's
loads then hang from a lower supply than its gates. The gap misses the plan's
5 ps in every case but vdd_rf low at ss_hot, as it does without skew, and a
low vdd_lo widens the overlap by about 3 ps; it is listed in signoff/pending
(plan:lo_gap). Start-up took 33.8 and 49.2 ns at ss_hot and 9.2 and 9.6 ns at
ff_cold with vdd_rf and vdd_lo low. The three crossings above were run before
the balanced input stage and the new layout, and were not run again.

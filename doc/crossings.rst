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

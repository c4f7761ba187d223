Corner crossings
================

Before the corners are closed, the whole channel's conversion bench
(benches/conv.sp, schematic netlists) is run once at the crossings that the
specification's ranges allow, outside CI, with ``make crossings``. Each uses
the same stimulus as sign-off and the same measurement script.

=============  ====================================================  =========  ========  ===========  ==============  ===========
Crossing       Process, passives, supply, temperature                Gain (dB)  S11 (dB)  Rejection    Gain change at  Power (mW)
                                                                                          (dB)         -22 dBm (dB)
=============  ====================================================  =========  ========  ===========  ==============  ===========
ff_hot_low     ff, best-case passives, 1.08 V, 85 C                  13.00      -14.24    48.1         -0.37           15.03
ss_cold_bcs    ss, best-case passives, 1.08 V, -40 C                 18.29      -14.39    33.0         -0.31           13.41
ff_cold_wcs    ff, worst-case passives, 1.32 V, -40 C                17.59      -15.07    53.9         -0.69           20.87
=============  ====================================================  =========  ========  ===========  ==============  ===========

Every row that the bench measures holds at the three crossings. The power row
is set at the typical corner only, so the 20.87 mW at ff_cold_wcs is not
judged. Before the damping resistor across the tank was added, ff_cold_wcs
compressed by 1.20 dB at -22 dBm (doc/design_notes.rst); that case is kept in
this run. The fundamental rejection at ss_cold_bcs, 33 dB, is the lowest of
all runs and has 8 dB of margin; the LO phases' duty and quadrature errors set
it, and they are largest with slow devices.

The isolation, offset, stability and start-up benches were not run at the
crossings.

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
ff_hot_low     ff, best-case passives, 1.08 V, 85 C                  13.07      -14.23    59.9         -0.38           16.19
ss_cold_bcs    ss, best-case passives, 1.08 V, -40 C                 18.52      -14.39    63.5         -0.32           14.64
ff_cold_wcs    ff, worst-case passives, 1.32 V, -40 C                17.39      -15.08    56.4         -0.65           22.42
=============  ====================================================  =========  ========  ===========  ==============  ===========

Every row that the bench measures holds at the three crossings. The power row
is set at the typical corner only, so the 22.42 mW at ff_cold_wcs is not
judged. Before the damping resistor across the tank was added, ff_cold_wcs
compressed by 1.20 dB at -22 dBm (doc/design_notes.rst); that case is kept in
this run. Before the splitter's second harmonic was lowered, the fundamental
rejection at ss_cold_bcs was 33 dB; it is now 63.5 dB, because the rejection
is set by the difference between complementary phases' low times.

The isolation, offset, stability and start-up benches were not run at the
crossings.

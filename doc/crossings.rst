Corner crossings
================

Before the corners count as closed, each block's shortest bench is run once,
outside CI, at the crossings that the specification's ranges allow. ``make
crossings`` runs conv, iso, stab and startup with the drawn core extracted
(build/extracted/figlo_rfcore.spice) and the other cells as schematics, with
the same stimulus and measurement scripts as sign-off. The results below are
from that run.

==============  ==============================================
Crossing        Process, passives, supply, temperature
==============  ==============================================
ff_hot_low      ff, best-case passives, 1.08 V, 85 C
ss_cold_bcs     ss, best-case passives, 1.08 V, -40 C
ff_cold_wcs     ff, worst-case passives, 1.32 V, -40 C
ff_hot_wcs      ff, worst-case passives, 1.32 V, 85 C (conv only)
ff_hot_wcs_low  ff, worst-case passives, 1.08 V, 85 C (conv only)
==============  ==============================================

Conversion (conv)
-----------------

=============  =========  ========  =========  ==============  ==========
Crossing       Gain (dB)  S11 (dB)  Rejection  Gain change at  Power (mW)
                                    (dB)       -22 dBm (dB)
=============  =========  ========  =========  ==============  ==========
ff_hot_low     14.61      -12.73    66.4       -0.27           14.97
ss_cold_bcs    15.13      -13.15    51.7       -0.23           12.93
ff_cold_wcs    19.12      -13.05    53.3       -0.24           21.09
=============  =========  ========  =========  ==============  ==========

Isolation and offset (iso, no mismatch)
---------------------------------------

=============  ================  ================  ===========  ===============
Crossing       2.6 GHz (dB)      5.2 GHz (dB)      Offset (mV)  Common-mode
                                                                ripple (mV)
=============  ================  ================  ===========  ===============
ff_hot_low     129.1             81.1              -0.20        1.20
ss_cold_bcs    119.9             95.5              -0.01        0.27
ff_cold_wcs    114.1             90.1              0.18         0.53
=============  ================  ================  ===========  ===============

LO buffers (stab and startup)
-----------------------------

The time below the conduction level and the gap are the startup bench's at
0 dBm; the quadrature error is the conv bench's.

=============  ============  ==========  ==============  ========  ============  ===============
Crossing       Phase margin  Start-up    Time below the  Gap (ps)  Rise / fall   Quadrature
               (deg)         (ns)        level (%)                 (ps)          error (deg)
=============  ============  ==========  ==============  ========  ============  ===============
ff_hot_low     66.8          13.8        44.85 to 44.95  19.6      30.7 / 25.4   4.17
ss_cold_bcs    76.8          23.8        34.74 to 35.25  57.3      40.5 / 31.5   0.50
ff_cold_wcs    64.6          12.6        45.92 to 46.38  14.7      20.8 / 16.3   2.90
=============  ============  ==========  ==============  ========  ============  ===============

Every specification row that these benches measure holds at the three
crossings. The power row is set at the typical corner only, so the
21.09 mW at ff_cold_wcs is not judged. The quadrature error follows the
polyphase's omega R C: with best-case passives on the slow process
(ss_cold_bcs) it is 0.50 degrees, with worst-case passives on the fast
process 2.90 degrees.

With vdd_lo 60 mV low (startup's own skew case) at ss_cold_bcs, lo0 and
lo180 stop toggling: they stay between 0.69 and 1.13 V while lo90 and lo270
swing, so the measure ends with "no commutation from the first to the second
gate". At ss_cold the same case toggles with 28.4 to 31.5% below the level.
The plan asks the skew case at ss_hot and ff_cold only, where it holds, but
a buffer that stops is a block failure, and it is listed in signoff/pending
(plan:lo_skew_crossing).

Fast and hot with worst-case passives
-------------------------------------

The IF pair's gates sit at the tails, near vdd_rf, so its drain-source
voltage is its gate-source voltage less the load drop. Fast transistors at
85 C give the lowest gate-source voltage and worst-case rppd the largest
drop, so ``make crossings`` runs conv there at both supply ends. The target
ends by printing the gain change at -22 dBm of every conv case against the
specification's 1 dB.

==============  =========  ========  =========  ==============  ==========  ========
Crossing        Gain (dB)  S11 (dB)  Rejection  Gain change at  Power (mW)  Gap (ps)
                                     (dB)       -22 dBm (dB)
==============  =========  ========  =========  ==============  ==========  ========
ff_hot_wcs      16.47      -12.67    56.9       -0.34           21.60       9.7
ff_hot_wcs_low  16.44      -12.56    65.2       -0.42           14.74       20.5
==============  =========  ========  =========  ==============  ==========  ========

Both hold the 1 dB. The PMOS bleeds beside the IF amplifier's loads keep
the drop at 0.22 to 0.25 V there (sim/ifamp/ifamp_op.sp), which leaves the
pair 0.23 to 0.24 V from drain to source. The quadrature error at these crossings
is 4.50 and 4.70 degrees, over the plan's 3 (plan:lo_quadrature).

Supply skew
-----------

The three supply pins may come from separate regulators of one rail, so
``make crossings`` also runs conv and startup with one pin 60 mV under the
other two (deck parameters skew_rf, skew_lo and skew_if) at ss_hot and
ff_cold, and conv with vdd_if low at ff_cold_wcs and ff_hot_wcs_low, where
the IF pair has the least headroom, all with the drawn core extracted. The
gap is the break-before-make gap at the switches' conduction level, worst of
the two complementary pairs.

==============  =======  =========  ========  =========  ==============  ==========  ============
Corner          Low pin  Gain (dB)  S11 (dB)  Rejection  Gain change at  Gap, conv   Gap, startup
                                              (dB)       -22 dBm (dB)    (ps)        (ps)
==============  =======  =========  ========  =========  ==============  ==========  ============
ss_hot          vdd_rf   14.23      -12.34    57.9       -0.18           54.1        53.0
ss_hot          vdd_lo   14.32      -12.39    54.4       -0.21           51.1        49.7
ss_hot          vdd_if   14.69      -12.37    58.4       -0.29           47.7
ff_cold         vdd_rf   17.17      -13.03    55.8       -0.21           17.9        17.5
ff_cold         vdd_lo   17.15      -13.02    56.9       -0.21           14.5        14.0
ff_cold         vdd_if   17.04      -13.01    55.6       -0.26           15.2
ff_cold_wcs     vdd_if   19.05      -13.05    53.3       -0.40           15.2
ff_hot_wcs_low  vdd_if   15.95      -12.56    65.2       -0.81           20.5
==============  =======  =========  ========  =========  ==============  ==========  ============

Every row that conv measures holds with any one pin 60 mV low, and the gap
holds the plan's 5 ps in every case. The IF pin low costs the most
compression (-0.81 dB at ff_hot_wcs_low), because the IF pair's loads then
hang from a lower supply than its gates. With vdd_rf 60 mV above the other
two at ss_hot (skew_rf=-0.06, one run of ``tclsh scripts/blocksim.tcl
benches/conv.sp ss_hot --cells --extracted``), the gain change is -0.29 dB.
Start-up took 26.1 and 33.1 ns at
ss_hot and 11.9 and 12.3 ns at ff_cold with vdd_rf and vdd_lo low.

All the other runs above come from one ``make crossings`` at the final
design. The target measures every folder and then fails, because the startup
measure at ss_cold_bcs finds no commutation with vdd_lo low (above).

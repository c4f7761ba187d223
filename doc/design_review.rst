Design review
=============

The plan was reviewed against the specification before design work, by
working concrete cases through it (headroom, range, stability and start-up at
the worst corner, budgets, CPU time). Each finding below names the failing
case, its severity, the fix, and the run that covers it with its result.
Figures come from ``signoff run signoff/figlo.toml`` on the schematic
netlists unless a run says otherwise. A second set of cases (R2-1 and R2-2)
came from a later reading of the plan.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - Make-before-break LO (53% low time) joins mix_p to mix_n through two
       paths for about 12% of a period, 2 to 4 dB of gain lost
     - serious
     - Break before make, each gate low 46 to 49%; overlap term in the gain
       budget
     - sim/core/core_overlap.sp (pulse LO at 47% and 53%, before the tank
       damping resistor): gain 14.6 to 10.9 dB at tt and 14.1 to 11.2 dB at
       ss_hot. The startup bench prints each gate's low time: 49.6 to 49.9%
       at tt, 48.2 to 48.8% at ss_hot, 46.0 to 46.9% at ss_cold, 49.3 to
       49.7% at ff_cold, complementary phases within 0.25%. **Open**: the
       window is missed by up to 0.9% at tt and ff_cold and by 0.03% at
       ss_cold. Two duty-cycle loops were tried and not kept
       (doc/design_notes.rst). The gain row holds with 10 dB of margin
       (16.1 dB at tt, the lowest corner).
   * - DR2
     - A long-channel first inverter trips 40 to 100 mV off its minimum-length
       follower, moving the low time 2 to 7%
     - serious
     - Every stage whose input is not rail to rail is AC-coupled and
       self-biased; stage gain at 2.6 GHz at ss_cold shown
     - The front end uses split-gate class-A stages (both gates AC-coupled,
       NMOS self-biased from the output, PMOS from a bias diode), then a
       self-biased slicer. stab: every loop 80 to 92 degrees at all four
       corners. Stage gains at ss_cold 2.1, 1.7, 1.4 (sim/lo/lo_path.sp),
       but with 0.14 to 0.18 V at the first gate, not the 250 mV the plan
       asks for. **Partly open**: see DR1 for the low times.
   * - DR3
     - The class-AB splitter's common-mode second harmonic reaches the
       single-ended buffers and moves their duty 5 to 12%
     - serious
     - rppd-loaded NMOS pair with a mirrored tail inside figlo_losplit
     - sim/lo/losplit_path.sp at 0 dBm: second harmonic at the polyphase
       outputs 3.2 to 5.7% of the fundamental at tt, 2.9 to 5.8% at ss_cold,
       2.7 to 6.0% at ss_hot, 4.2 to 8.3% at ff_cold, after a low-pass at the
       pair's gates and equal class-AB outputs (it was 3.3 to 19% at tt).
       **Open** against 5% on ph0 and ph180. The complementary low times
       differ by at most 0.25% (startup, all four corners).
   * - DR4
     - 0.41 V is needed on lo_p and lo_n for 250 mV per phase, and M1's gate
       limits the class-AB output to about 0.4 V
     - serious
     - The pair of DR3 gives 0.45 V peak per side
     - sim/lo/losplit_path.sp: lo_p and lo_n 0.41 V at tt, 0.42 V at
       ss_cold, 0.375 V at ss_hot, with PMOS-sourced loads (0.36 V before);
       buffer inputs 0.175 to 0.247 V. **Open** against the plan. The buffers
       still switch rail to rail at every corner (startup: 16.1 ns at tt,
       41.9 ns at ss_cold).
   * - DR5
     - 50 mV of common-mode 2 fLO ripple through a -27 dB path gives 37 dB of
       isolation, under 40 dB
     - serious
     - Common-mode ripple under 15 mV, reverse path per tail under -33 dB,
       part of the tank capacitance between the tails
     - iso: common-mode ripple 3.0 mV at tt, 7.6 mV at ss_hot, 10.0 mV at
       ss_cold, 0.3 mV at ff_cold; reverse path, common mode, -34.9 dB at
       5.2 GHz at tt (-34.7 to -35.5 dB over corners). Isolation at 5.2 GHz
       at least 65.6 dB (ss_cold), and 65.9 dB over 10 mismatch seeds at tt.
       Met.
   * - DR6
     - At ss_cold M1 needs about 110 um, rf_in carries 0.3 pF and S11 reaches
       -10 dB at ss_hot
     - serious
     - Input node near 0.2 V at ss_cold, M1 about 35 um with its gate near
       0.9 V, bias nodes 0.15 V under vdd, rf_in under 220 fF
     - M1 is 40 um; sim/core/core_op.sp at ss_cold: input node 0.203 V, M1
       gate 0.885 V (0.195 V under vdd). conv: rf_in capacitance 195 to
       218 fF over the four corners, S11 -14.0 dB or better. Met.
   * - DR7
     - 60 channel transients of 3 CPU minutes make sign-off 47 minutes on
       8 cores and 138 on 2
     - fatal
     - conv runs its three transients itself, 40 ns transients, startup on
       the LO path alone, faults aimed at short benches
     - ``signoff sim signoff/figlo.toml conv --corner ss_cold``: 84 s of CPU
       for the three transients. A whole ``signoff run``: 3 min 3 s on
       8 cores, 17.3 CPU minutes. The CI wall time is in the README. Met.
   * - DR8
     - Self-mixing of the 5.2 GHz leak moves the mean offset for every seed;
       adding the rest in RSS fails one seed set in four
     - serious
     - Systematic offset under 5 mV at tt and random 3 sigma under 15 mV,
       added linearly
     - iso at tt without mismatch: offset -1.1 mV, 5.2 GHz at rf_in
       75.1 dB under 0 dBm. Over 10 seeds the offset lies within -14.2 and
       +16.0 mV (mean plus and minus 3 sigma). Met.
   * - DR9
     - With the LO on the splitter averages 1.8 to 2.2 times its bias and
       wide switches push the LO chain to 9.6 mA: about 21 mW
     - serious
     - Budget the splitter at its 0 dBm average and the IF load current,
       switches no wider than 30 um
     - conv at tt: input stage and core 2.53 mA, LO path 11.44 mA, IF
       amplifier 1.44 mA; 18.48 mW with bench bias. Switches 20 um. Met.
   * - R2-1
     - Rows marked extracted are judged on the schematic, so a layout that
       cut the gain from 8 to 5 dB would still pass
     - serious
     - A configuration of kind analog for the drawn core, running the six
       extracted rows on the whole channel with the extracted core at all
       four corners; figlo.toml keeps the schematic and mismatch rows
     - **Not built yet**: nothing is drawn. Listed in signoff/pending as
       figlo_core_extracted, with this rule.
   * - R2-2
     - Input stage and quad extracted as separate cells leave the tail wires
       and the LO-to-rf_in coupling in no netlist; a missing 30 fF detunes
       the tank by 0.35 GHz and costs up to 3 dB
     - serious
     - One parent cell with figlo_rfin, figlo_quad, the tail wires and the LO
       feeds, extracted as a whole, with wire-load estimates kept on nets
       that leave it (the inductor connections too)
     - **Not built yet**. Listed in signoff/pending as figlo_core_drawn, with
       this rule.

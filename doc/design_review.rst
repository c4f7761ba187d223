Design review
=============

The plan was reviewed against the specification before design work, by
working concrete cases through it (headroom, range, stability and start-up at
the worst corner, budgets, CPU time). Each finding below names the failing
case, its severity, the fix, and the run that covers it with its result.
Figures come from ``signoff run signoff/figlo.toml`` with the drawn core
figlo_rfcore extracted and the LO path and IF amplifier as schematics, unless
a run says otherwise. A second set of cases (R2-1 and R2-2) came from a later
reading of the plan, and a third (L1 to L5) from a review of the layout plan.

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
     - Break before make, judged at the switches' conduction level (Q1, R3-6):
       complementary gates never both below it, a gap of at least 5 ps, each
       gate below it for 37.5 to 45% of the period
     - sim/core/core_overlap.sp (pulse LO at 47% and 53%, schematic, before
       the tank damping resistor and the retune): gain 14.6 to 10.9 dB at tt.
       The buffers now end in a cross-coupled NAND closed on the
       complementary gate. conv, extracted: gap 15.2 ps (ff_cold) to 57.5 ps
       (ss_cold), so the paths break before they make at every corner. The
       time below the level is 43.20 to 43.43% at tt but 37.41% at ss_hot,
       34.73% at ss_cold and 46.19% at ff_cold; **open** against the window
       (plan:lo_window, R4-1).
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
       42.7 ns at ss_cold).
   * - DR5
     - 50 mV of common-mode 2 fLO ripple through a -27 dB path gives 37 dB of
       isolation, under 40 dB
     - serious
     - Common-mode ripple under 15 mV, reverse path per tail under -33 dB,
       part of the tank capacitance between the tails
     - iso: common-mode ripple 1.9 mV at tt, 3.9 mV at ss_hot, 5.8 mV at
       ss_cold, 0.7 mV at ff_cold. Reverse path, common mode, at 5.2 GHz:
       -32.1 to -32.8 dB over the corners, **open** against -33 dB (it was
       -34.7 to -35.5 dB on the schematic; the extracted core adds 7 fF
       from each tail to the input node through M1's strips). Isolation at
       5.2 GHz at least 67.7 dB (ss_cold), and 72.1 dB over 10 mismatch
       seeds at tt. The ripple and isolation budgets are met.
   * - DR6
     - At ss_cold M1 needs about 110 um, rf_in carries 0.3 pF and S11 reaches
       -10 dB at ss_hot
     - serious
     - Input node near 0.2 V at ss_cold, M1 about 35 um with its gate near
       0.9 V, bias nodes 0.15 V under vdd, rf_in under 220 fF
     - M1 is 40 um; sim/core/core_op.sp at ss_cold: input node 0.203 V, M1
       gate 0.885 V (0.195 V under vdd). conv: rf_in capacitance 253 to
       276 fF on the extracted core (183 fF on the schematic at tt), over
       the 220 fF budget, which L2 replaces by S11 on the extracted core:
       -12.1 dB or better at every corner. Met through L2.
   * - DR7
     - 60 channel transients of 3 CPU minutes make sign-off 47 minutes on
       8 cores and 138 on 2
     - fatal
     - conv runs its three transients itself, 40 ns transients, startup on
       the LO path alone, model parameters from block runs, faults aimed at
       short benches
     - ``signoff sim signoff/figlo.toml conv --corner ss_cold`` on the
       extracted core: 4 min 16 s of CPU for the three transients (84 s on the
       schematic). The model bench runs its block decks side by side: 5 min
       49 s of wall time and 16.4 CPU minutes at tt (``signoff sim
       signoff/figlo.toml model --corner tt``). The CI wall time is in the
       README. Met on 8 cores; the 2 CPU-minute budget of one conv run is
       exceeded on the extracted core, and the whole sign-off with faults
       takes more than the 130 CPU minutes of the plan (README).
   * - DR8
     - Self-mixing of the 5.2 GHz leak moves the mean offset for every seed;
       adding the rest in RSS fails one seed set in four
     - serious
     - Systematic offset under 5 mV at tt and random 3 sigma under 15 mV,
       added linearly
     - iso at tt without mismatch: offset 0.15 mV, 5.2 GHz at rf_in
       77.6 dB under 0 dBm. Over 10 seeds the offset lies within -6.7 and
       +8.4 mV (mean plus and minus 3 sigma) on the extracted core, and
       within -12.3 and +14.6 mV on the schematic (``signoff sim
       signoff/figlo.toml iso --schematic --samples 10``). Met.
   * - DR9
     - With the LO on the splitter averages 1.8 to 2.2 times its bias and
       wide switches push the LO chain to 9.6 mA: about 21 mW
     - serious
     - Budget the splitter at its 0 dBm average and the IF load current,
       switches no wider than 30 um
     - conv at tt: input stage and core 2.53 mA, LO path 11.64 mA, IF
       amplifier 1.44 mA; 18.72 mW with bench bias. Switches 20 um. Met.
   * - R2-1
     - Rows marked extracted are judged on the schematic, so a layout that
       cut the gain from 8 to 5 dB would still pass
     - serious
     - Every row of figlo.toml judged with the extracted core at every
       corner; a configuration of kind analog for the drawn core
     - figlo_rfcore carries its layout key in signoff/figlo.toml, so every
       bench at every corner includes Magic's extraction of it (each run's
       cells.spice begins "figlo_rfcore, extracted by Magic"), with the
       other cells noted as schematic in the report. signoff/figlo_rfcore.toml
       (kind analog) passes DRC, LVS and extraction of figlo_rfin, figlo_quad
       and figlo_rfcore, its own row (core gain 8.0 to 9.5 dB against 6 dB)
       at four corners, and its layout fault. Closed.
   * - R2-2
     - Input stage and quad extracted as separate cells leave the tail wires
       and the LO-to-rf_in coupling in no netlist; a missing 30 fF detunes
       the tank by 0.35 GHz and costs up to 3 dB
     - serious
     - One parent cell with figlo_rfin, figlo_quad, the tail wires and the LO
       feeds, extracted as a whole, with wire-load estimates kept on nets
       that leave it (the inductor connections too)
     - figlo_rfcore (cells/figlo_rfcore.sch, scripts/layout/figlo_rfcore.tcl)
       is extracted as one cell. spice/figlo.spice keeps the estimates only
       on nets that leave it: rf_in to the pad, the tails to the inductors,
       the LO feeds and the mix nets. The extracted tails carry 67.8 and
       67.9 fF. Closed; the retune is L3.
   * - L1
     - The LO port's return current through a ground shared with the input
       stage puts about half of Z times 6.3 mA on rf_in; 1 nH gives 16 dB
     - fatal in silicon
     - vss_rf, vss_lo and vss_if as separate pins; vss_rf ties the substrate
       under the drawn core
     - figlo has the three ground pins, and tests/netlist.test checks that
       each section returns to its own. sim/channel/iso_ground.sp with
       0.5 nH and 0.1 ohm on every supply and ground pin, extracted core:
       with the grounds split, isolation 56.5 and 52.9 dB (2.6 and 5.2 GHz)
       and offset -1.1 mV at tt, 55.8 and 49.8 dB and -4.1 mV at ff_cold;
       with the grounds joined through one bond, 23.9 and 31.4 dB and
       23.1 mV at tt, 22.7 and 33.0 dB and 12.7 mV at ff_cold. Split grounds
       keep the rows; a shared ground bond would fail both isolation rows.
       The sign-off benches tie every pin to the bench's ground, as the rows
       assume.
   * - L2
     - The kit's cap_cmim has no plate parasitics, so the DC block's bottom
       plate and the wiring add about 70 fF at rf_in and S11 at ss_hot moves
       to about -12 dB
     - serious
     - Plate estimates beside the wire loads; S11 at most -12 dB at every
       corner on the extracted core
     - CB's bottom plate (Metal5) is on the input node; on a scratch cell it
       extracts as 33.5 fF to the substrate, against the 30 fF estimate.
       Every bench now runs on the extracted core, which carries the plates,
       so the channel netlist holds no plate estimate (it would count them
       twice); the schematic of the core reads 183 fF at rf_in at tt against
       262 fF extracted. conv, extracted: S11 -12.5 dB at tt, -12.1 dB at
       ss_hot, -12.8 dB at ss_cold, -12.7 dB at ff_cold. Met.
   * - L3
     - 3.5 nH needs 263 fF per tail, the common-mode limit allows about
       201 fF to ground, so the wiring in the cell leaves no room to trim
     - serious
     - A smaller inductance with more capacitance between the tails; wiring
       in the cell budgeted apart from the lead
     - The wiring came to 67.8 fF per tail. sim/core/tank_ac.sp on the
       extracted core with 2.15 nH and 75 fF between the tails: differential
       resonance 5.37 GHz at tt and ss_cold, 5.13 GHz at ff_cold; common
       mode 6.81 GHz or more. **Open**: the two corners are 0.25 GHz apart,
       so the 0.1 GHz window is missed by 0.025 GHz at each after three
       recorded attempts (doc/design_notes.rst). Conversion gain on the
       extracted core: 13.6 dB at tt against 12.8 dB on the schematic
       (within 1 dB), 13.6 to 17.0 dB over the corners (at least 12 dB).
   * - L4
     - Charge from a phase coupled into gate_input or gate_tail reaches the
       port almost whole; 1 fF is about 60 dB of isolation at ff_cold
     - serious
     - Under 1 fF from each phase into rf_in, input, gate_input, gate_tail
       and gate_cg; a vss shield between the quad and M1, M3; isolation at
       least 50 dB and gain at least 12 dB on the extracted core
     - ``tclsh scripts/coupling.tcl`` on the extracted figlo_rfcore: Magic
       writes no coupling capacitor from any phase to rf_in, input,
       gate_input, gate_tail or gate_cg (under its extraction threshold).
       To the tails each phase couples 0.47 to 0.87 fF, to the mix nets
       0.57 to 0.90 fF. iso, extracted: 96.6 and 86.3 dB at ff_cold, at
       least 67.7 dB at every corner. Met.
   * - L5
     - With the bundle in port order a mirror-symmetric layout puts a
       differential 2 fLO signal on the tails, about 2 mV of offset per fF
     - serious
     - Bundle order lo0, lo90, lo270, lo180; pair sums to each tail and mix
       net equal within 0.5 fF
     - scripts/coupling.tcl: (lo0 + lo180) couples 1.564 and 1.623 fF to
       tail_p and tail_n, 1.656 and 1.641 fF to mix_p and mix_n; (lo90 +
       lo270) 0.940 and 0.942 fF, 1.173 and 1.176 fF; largest difference
       0.059 fF. iso at tt: offset 0.15 mV, differential 2 fLO ripple
       0.57 mV; over 10 seeds -6.7 to +8.4 mV. Met.

Review of the drawn core and of the LO path plan
------------------------------------------------

A later review of the drawn core (R3-1 to R3-10) and of the extended plan
(Q1 to Q5) found these cases. Figures come from ``make test`` with the
balanced input stage and the new layout unless a run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R3-1
     - Mismatch rows judged on the extraction, where the per-finger draws average down
     - serious
     - The three rows move to figlo_mismatch.limits.toml, judged by signoff/figlo_mismatch.toml with every cell as its schematic
     - make test: isolation 83.6 and 70.9 dB worst of 10 seeds, offset -14.3 to +17.4 mV (mean less and plus 3 sigma), iso, tt, schematic. Met.
   * - R3-2
     - The IF pair's gates sit at vdd_rf through the tank while its loads hang from vdd_if, so the pins are not independent
     - serious
     - Pins from one rail or within 60 mV, in the datasheet and the README's ports; each pin 60 mV low in make crossings
     - make crossings at ss_hot and ff_cold, extracted: gain 13.28 dB or more, S11 -12.71 dB or less, rejection 51.8 dB or more, gain change -0.45 dB at worst (vdd_if low, ss_hot). Met; the gap misses as without skew (doc/crossings.rst).
   * - R3-3
     - No substrate tie under the core
     - serious in silicon
     - p+ rings on vss_rf around the quad and the input stage, n-well band on vdd_rf between them
     - The built figlo_quad holds 104.5 um2 of p+ tap with 510 contacts, the parent a 128 um n-well band with 375 contacts, figlo_rfin its own contacted p+ ring; DRC and LVS pass (signoff/figlo_rfcore.toml); the layout picture shows the rings.
   * - R3-4
     - One shared vss_rf ring, 49.8 dB at 5.2 GHz at ff_cold with package inductance
     - serious
     - Star vss_rf, the pin at both bottom corners
     - sim/channel/iso_ground.sp, extracted, grounds split: with both vss_rf pads bonded 56.8 and 61.8 dB at tt, 55.8 and 52.2 dB at ff_cold (2.6 and 5.2 GHz). With one vss_rf bond 51.7 and 55.4 dB at tt but 43.5 dB at 5.2 GHz at ff_cold, so both pads must be bonded (README, ports).
   * - R3-5
     - LO phases unshielded and unequally loaded (37.0, 51.0, 38.0, 51.7 fF)
     - serious
     - vss track beside every phase, equal length and crossings, gates in the same rows
     - coupling report, extracted: loads 29.86, 30.13, 30.04, 29.77 fF (spread 0.36 fF), phase to phase 0.13 to 0.27 fF. Quadrature error (startup): 3.4, 6.6, 6.8 and 3.6 deg at tt, ss_hot, ss_cold, ff_cold, **open** against 3 deg (plan:lo_quadrature, LO path).
   * - R3-6
     - Break-before-make judged at vdd/2 though a PMOS switch conducts below vdd_rf - abs(Vtp)
     - serious
     - Timing stated at the conduction level of each corner, gap of at least 5 ps
     - conv and startup print the gap at the level where one switch carries 0.5 uA per um at 50 mV (0.77, 0.62, 0.53, 0.90 V). conv, extracted: -10.5, -4.8, +10.4, -9.9 ps at tt, ss_hot, ss_cold, ff_cold; complementary times below the level within 0.06% of the period. **Open** (plan:lo_gap), the LO path is redesigned for it.
   * - R3-7
     - MQ in triode at ss_cold, M2 with 21 mV of margin, tails 0.94 and 1.30 mA
     - serious
     - MQ 50 mV into saturation, long mirrors, tails equal by structure
     - M3 cascoded by M4 on gate_cg (doc/operating_points.rst, sim/core/core_op.sp, schematic): tails equal within 0.1% at every corner (0.962 mA at tt), 1.9% with the -22 dBm tone and LO on at ss_cold (core_margin.sp); MQ 54.4 mV into saturation, M2 30.6 mV at the -22 dBm peak at ss_cold. Met.
   * - R3-8
     - stab rebuilds each loop itself, so a miswired loop resistor still reads 80.8 deg
     - moderate
     - A netlist test of each loop resistor's terminals
     - tests/netlist.test, lobuf-loop-resistors on build/figlo_lobuf.spice, and lobuf-loop-resistor-moved, which netlists the planted RP1 slip in a copy and finds XRP1 on out. Met.
   * - R3-9
     - The layout fault planted two slips
     - minor
     - The patch moves one gate only
     - signoff/figlo_rfcore.toml fault run: LVS reports "in the layout, port lo0 lacks 1 sg13_lv_pmos gate; in the layout, port lo90 also has 1 sg13_lv_pmos gate", one wrong-phase gate and no open. Met.
   * - R3-10
     - L5 recorded on the tails' difference, not the per-net sums
     - moderate, a record
     - Difference of differences under 0.1 fF, per-net sums within 0.5 fF
     - coupling report, extracted: difference of differences 0.000 fF into the tails and 0.048 fF into the mix nets; all phases into tail_p, tail_n, mix_p, mix_n 1.607, 1.607, 1.844, 1.887 fF (spread 0.28 fF). Met.
   * - Q1
     - No window at vdd/2 holds the conduction-level rule at every corner
     - serious
     - Window stated at the conduction level only; last stage's trip point tracks the switches' threshold
     - The NAND's partner input is held high by an lv PMOS from the partner gate, so the gate is released when the partner's PMOS, of the switches' kind, turns off. conv and startup print the gap at the conduction level: 15.2 ps or more at every corner, 14.0 ps at ff_cold and 49.7 ps at ss_hot with vdd_lo 60 mV low (startup). The gap is met; the window is **open** (plan:lo_window).
   * - Q2
     - LO path budget under its physical floor
     - serious
     - LO path at most 7 mA with a lighter load
     - Quad switches 10 um: each phase switches 70.3 to 71.6 fF at tt (sim/core/lo_load.sp, extracted), and the core gains 9.36 to 10.92 dB (rfcore bench, four corners) against 8.16 to 9.67 dB with 20 um. conv, tt: LO path 10.55 mA (splitter 2.41 mA, buffers 2.0 mA each), input stage 2.18 mA, IF amplifier 1.44 mA, 17.00 mW. **Open** against 7 mA (plan:lo_current).
   * - Q3
     - The Q quad loads the I channel
     - serious
     - I and Q paths conduct in turn, 37.5% low time
     - The quadrature mode is not built yet; no run. Its buffer setting is listed in signoff/pending (plan:quadrature_setting).
   * - Q4
     - IIP2 row without a measurement floor
     - serious
     - A floor printed beside the product, 10 dB under it or the figure is refused; tails equal by structure
     - Now the four-run measure of R4-7 and LP3, its floor at the fourth-order bins: 2.81 uV at tt without mismatch (0.049 uV with the earlier buffers). 10 seeds at tt: worst +21.14 dBm (seed 7), every seed measured (doc/iip2.rst). **Open** against +30 dBm (figlo_mismatch:spec:iip2).
   * - Q5
     - Offset budget read as already missed
     - rejected in part
     - The quadrature channels' offset budgeted at their own IF gain
     - Single channel: -14.3 to +17.4 mV over 10 seeds (iso, tt, schematic), inside the 20 mV budget. The quadrature offset row waits for that mode.

The drawn core before and after these changes, extracted. Before is the last
sign-off run of the earlier core (and the new coupling report run on its
extraction), after is ``make test`` and the runs named.

.. list-table::
   :header-rows: 1
   :widths: 34 30 30

   * - Figure
     - Before
     - After
   * - Load of lo0, lo90, lo180, lo270 (coupling report)
     - 37.0, 51.0, 38.0, 51.7 fF
     - 29.86, 30.13, 30.04, 29.77 fF
   * - Largest phase-to-phase coupling
     - 12.45 fF
     - 0.27 fF
   * - Difference of differences, tails and mix nets
     - -0.058 and 0.018 fF
     - 0.000 and 0.048 fF
   * - Per-net sums, tail_p, tail_n, mix_p, mix_n
     - 2.505, 2.565, 2.829, 2.816 fF
     - 1.607, 1.607, 1.844, 1.887 fF
   * - Any phase into rf_in and the input-stage gates
     - 0.000 fF
     - 0.000 fF
   * - Tank resonance, differential (tank_ac.sp)
     - 5.37 (ss_cold), 5.13 GHz (ff_cold), 2.15 nH
     - 5.36 (ss_cold), 5.11 GHz (ff_cold), 2.2 nH
   * - Conversion gain, tt and lowest corner (conv)
     - 13.65, 13.57 dB (ss_hot)
     - 13.61 dB (tt), 17.20 dB at ss_cold
   * - Isolation at 2.6 and 5.2 GHz, worst corner (iso)
     - 96.6, 67.7 dB
     - 96.8, 69.5 dB
   * - S11, worst corner (conv)
     - -12.10 dB (ss_hot)
     - -12.72 dB (ss_hot)
   * - Offset at tt without mismatch (iso)
     - 0.15 mV
     - 0.15 mV
   * - Quadrature error, tt, ss_hot, ss_cold, ff_cold (startup)
     - 4.1, 6.0, 5.7 deg and more
     - 3.4, 6.6, 6.8, 3.6 deg
   * - Isolation with 0.5 nH bonds, grounds split, ff_cold
     - 55.8, 49.8 dB
     - 55.8, 52.2 dB with both vss_rf pads bonded
   * - core_gain (rfcore bench, tt)
     - 8.31 dB, 8.00 to 9.52 dB over the corners
     - 8.30 dB, 8.16 to 9.67 dB over the corners

Review of the silicon-ready core and of the LO path plan
--------------------------------------------------------

A review of the silicon-ready core (R4-1 to R4-7) and of the plan for the LO
path at 7 mA (LP1 to LP5) found these cases, and the corner crossings found
R4-8. Figures come from ``make test`` at the final commit (the LO path and IF
amplifier as schematics, figlo_rfcore extracted) unless a run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 42

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R4-1
     - Complementary phases overlap below the conduction level at tt, ss_hot and ff_cold
     - serious
     - Time below the conduction level set by a cross-coupled NAND closed on the complementary gate (the buffer's partner pin)
     - conv, extracted: gap 25.6, 47.7, 57.5 and 15.2 ps at tt, ss_hot, ss_cold and ff_cold; time below the level 43.20 to 43.43%, 37.41 to 37.63%, 34.73 to 35.07% and 45.87 to 46.19%; complementary phases within 0.33% of the period. Gain 17.08, 14.85, 17.20 and 17.09 dB, 2.35 dB apart. The gap is met; **open**: the window at ss_hot, ss_cold and ff_cold and the 2 dB spread (plan:lo_window, plan:gain_spread).
   * - R4-2
     - Quadrature error measured on the LO path alone
     - serious
     - conv prints the quadrature error from the gates' fundamentals
     - conv, extracted: 0.31, 4.66, 6.26 and 4.61 deg at tt, ss_hot, ss_cold and ff_cold; startup agrees within 0.2 deg. **Open** at three corners (plan:lo_quadrature): the polyphase's I and Q amplitudes differ by omega R C, 18 to 25% at those corners.
   * - R4-3
     - Crossings predate the balanced input stage
     - moderate, a record
     - make crossings again
     - doc/crossings.rst, make crossings at the final design: gain 14.61 dB (ff_hot_low) or more, every row that the benches measure holds; at ss_cold_bcs with vdd_lo 60 mV low two phases stop toggling (plan:lo_skew_crossing). Met as a record, with that item listed.
   * - R4-4
     - README model table from an older run
     - minor, a record
     - Every figure in the README and datasheet from one named run
     - The README and datasheet figures come from ``make test`` at the final commit; the model table from its model bench.
   * - R4-5
     - CI time depends on the machine
     - moderate
     - Wall time and CPU minutes in the README, CPU of each configuration
     - README, CI time: the last fresh clone took 28 min 5 s and 176 CPU minutes with the configurations side by side, within 30 minutes; the mismatch configuration's spec stage took 27 min 16 s of it. The IIP2 seeds' CPU stays **open** against the plan's 36 minutes (plan:cpu_iip2).
   * - R4-6
     - IIP2 attributed to mismatch without a split
     - serious
     - Sensitivity to one device's threshold at a time, ranked
     - make iip2-rank (doc/iip2.rst), final design: the IF pair sets the product, 32.2 uV of spread against 2.5 uV for the lower switches, 0.64 uV for one buffer and 0.61 uV for the input stage. The 10 seeds read +21.14 to +43.39 dBm; **open** (figlo_mismatch:spec:iip2). The IF pair's sizes were not changed.
   * - R4-7
     - IIP2 bench floor hides small products
     - serious
     - Four runs a seed, X12 - X1 - X2 + X0, floor from the same combination at fourth-order bins
     - iip2 known-answer tests in tests/measure.test (a term common to every run, each tone's spread, a fifth-order product at 30 MHz, garbled and missing runs); floor 0.049 uV at tt without mismatch with the earlier buffers, but 2.81 uV with the final ones, against the 1.5 uV asked (**open**, plan:iip2_floor). With mismatch, every one of 10 seeds measured, from +21.14 to +43.39 dBm; **open** (figlo_mismatch:spec:iip2)
   * - R4-8
     - Gain change -1.18 dB at -22 dBm, ff, worst-case passives, 1.08 V, 85 C (IF pair in triode)
     - moderate
     - PMOS bleed beside each IF load
     - make crossings: -0.42 dB, -0.34 dB at 1.32 V, -0.81 dB with vdd_if 60 mV low. Met.
   * - LP1
     - The quadrature mode's low time leaves no gap between I and Q paths
     - serious
     - A 33 to 34% setting of the same buffer with its spread
     - **Not built** (signoff/pending, plan:quadrature_setting). The present window spreads 34.7 to 46.2% over the corners, so a delay-based setting would spread as much.
   * - LP2
     - A duty loop would be read while it settles
     - serious
     - Startup prints the time until every gate's low time is within 0.5% of the period of its final value
     - The non-overlap stage has no loop to settle. startup, extracted core: settled 35.8, 43.1, 43.1 and 30.0 ns after the ramp starts at tt, ss_hot, ss_cold and ff_cold, and 11.5, 18.5, 18.8 and 6.9 ns after an LO that starts 25 ns into the run. Met.
   * - LP3
     - The IIP2 subtraction leaves the LO-only term in
     - serious
     - Four runs a seed with an LO-only run
     - tests/measure.test, iip2-common-term: a 10 MHz term common to every run and each tone's spread cancel to the product within 0.001 uV. The 10 seeds, with the iso seeds, take 103.9 CPU minutes against about 36 (plan:cpu_iip2).
   * - LP4
     - Buffer and splitter budgets under their floors
     - serious
     - Budgets derived from the floors, the load cuts named
     - conv, tt: LO path 10.55 mA, input stage 2.18 mA, IF amplifier 1.53 mA, 17.12 mW. Splitter 2.41 mA, within 3 mA (passive termination, push-pull drive). Buffer 2.0 mA against 1 mA, its floor about 1.7 mA from the 48 um pull-up that the ss_hot edge needs into 170 fF (doc/design_notes.rst). **Open** (plan:lo_current).
   * - LP5
     - The CPU cap for the drawn LO path cannot hold
     - serious
     - Cost timed on a finger-expanded LO path; LO-level and skew cases in startup
     - conv at tt, extracted core: 187.6 CPU s with the LO path as schematic, 285.7 CPU s with one device per finger (``scripts/blocksim.tcl --fingers``, 161 fingers), 1.52 times. The finger expansion also moves the LO current to 11.79 mA and the gap to 30.6 ps, from the extra drain area. The weak, strong and skew cases run in startup.

Planted circuit faults
----------------------

Two circuit faults in signoff/figlo.toml show that the channel's rows catch a
slip in a schematic block. Each patch edits one xschem schematic, ``make
netlists`` rebuilds its netlist in a copy of the project, and ``signoff run
signoff/figlo.toml --only faults`` reruns the named row at every corner of
that row, with figlo_rfcore extracted and the other cells as schematics. The
clean figures come from the clean run of that command, and they equal those
of the last whole sign-off run. Both faults are caught in that run. The
model's figures come from ``signoff sim signoff/figlo.toml model --corner
tt`` on a patched copy, against the same bench on the clean project.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 16 16 12

   * - Fault
     - Patch and slip
     - Row it fails
     - Clean
     - Planted
     - Model
   * - lobuf_bias_on_output
     - tests/faults/lobuf_bias_on_output.patch. The label on the upper end
       of RP1 in figlo_lobuf names out in place of bias_p, so the first
       stage's PMOS gate is biased from the buffer output through 42 kohm.
     - buffer_stability, at least 45 deg
     - stab: 80.8 deg (tt), 81.8 deg (ss_hot), 80.2 deg (ss_cold),
       80.1 deg (ff_cold)
     - stab: 29.7 deg (tt), 38.4 deg (ss_hot), 78.6 deg (ss_cold),
       25.3 deg (ff_cold)
     - model, tt: gain 13.645 to 13.566 dB, rejection 59.99 to 60.81 dB,
       IIP3 -4.96 to -5.20 dBm, gain error -0.004 dB in both
   * - ifamp_degeneration_swapped
     - tests/faults/ifamp_degeneration_swapped.patch. R3 and R4 in
       figlo_ifamp are drawn 0.5 um wide and 4 um long in place of 4 um wide
       and 0.5 um long, about 2.2 kohm each in place of 50 ohm.
     - function_typical, at least 6 dB at tt
     - conv, tt: 13.65 dB
     - conv, tt: -8.63 dB
     - model, tt: IF amplifier gain 5.76 to -16.55 dB, model gain 13.645 to
       -8.635 dB, IIP3 -4.96 to +2.43 dBm, gain error -0.004 and -0.002 dB

The faults move these other printed figures. The startup figures of the first
fault come from ``signoff sim signoff/figlo.toml startup --corner tt`` on a
patched copy, and the buffer still toggles rail to rail there, so only the
stab bench sees that slip.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Fault
     - Figure
     - Clean
     - Planted
     - Run
   * - lobuf_bias_on_output
     - Loop gain, loops 1, 2 and 3
     - 19.2, 19.2, 24.7 dB
     - 7.0, 19.3, 24.9 dB
     - stab, tt
   * - lobuf_bias_on_output
     - Unity crossing, loops 1, 2 and 3
     - 261, 281, 258 MHz
     - 28, 29, 29 MHz
     - stab, tt
   * - lobuf_bias_on_output
     - Margin, loops 1, 2 and 3
     - 80.8, 88.6, 84.0 deg
     - 39.1, 31.3, 29.7 deg
     - stab, tt
   * - lobuf_bias_on_output
     - Start-up time
     - 16.11 ns
     - 35.36 ns
     - startup, tt
   * - lobuf_bias_on_output
     - Gate low time, four phases
     - 49.05 to 49.40%
     - 49.18 to 49.53%
     - startup, tt
   * - lobuf_bias_on_output
     - Rise and fall time
     - 29.1 and 27.9 ps
     - 29.5 and 28.4 ps
     - startup, tt
   * - ifamp_degeneration_swapped
     - Gain at -22 dBm and its change
     - 13.53 dB, -0.12 dB
     - -8.64 dB, -0.005 dB
     - conv, tt
   * - ifamp_degeneration_swapped
     - Rejection of LO plus IF
     - 59.99 dB
     - 59.54 dB
     - conv, tt
   * - ifamp_degeneration_swapped
     - Power with bench bias, IF amplifier current
     - 18.72 mW, 1.436 mA
     - 18.22 mW, 1.015 mA
     - conv, tt
   * - ifamp_degeneration_swapped
     - S11
     - -12.53 dB
     - -12.54 dB
     - conv, tt

A feedback resistor RF1 to RF3 on a wrong node can't serve as a stab fault,
because the stab bench opens those resistors and rebuilds them between each
stage's output and its NMOS gate. With RF1 returned to stage2 or to bias_p,
the worst margin at tt stays at 80.8 deg. The startup row can't catch a
start-up slip either. Its transient ends at 60 ns, so it never prints more
than the 100 ns limit, and a buffer that never toggles leaves no figure,
which signoff counts as a run that can't be judged and not as a failing row.
With RF1 on stage2, lo0 never toggles and startup gives no figure. With RF1
on bias_p, the buffers start in 26.9 ns at tt (``signoff sim
signoff/figlo.toml startup --corner tt`` on patched copies).

With RP1 on stage2 or on stage4 in place of bias_p, a second loop through
the later stages closes around stage 1 with positive feedback, and the stab
measure first printed 299 and 189 deg for loop 1 at tt, so the row passed
with RP1 on stage4. The measure now refuses a return ratio that is negative
at the lowest frequency and leaves the row without a figure
(tests/loop.test, margin-positive-feedback). Neither variant is kept as a
fault, because a row without a figure is not counted as a catch.

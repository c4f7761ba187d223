Design notes
============

Each entry is a failure met while designing a block, with its cause and the
fix. Figures name the testbench and corner that gave them.

IF amplifier
------------

Pair in triode
   The first pair (80 um by 0.5 um, 190 ohm degeneration) gave 0.2 dB of gain
   and 1.4 dB of compression (sim/ifamp/ifamp_gain.sp, tt). The longer channel
   lowers the threshold, so the pair's gate-source voltage fell to 0.49 V and
   its drain-source voltage to 0.18 V with the gates near the supply. The pair
   now uses L = 0.13 um, where the threshold is highest.

Too little gain
   With 110 to 190 ohm of degeneration the gain was 2 to 4 dB, because
   1/gm + Rs was large at 0.5 mA per side and the output conductance at a low
   drain voltage loaded the output. The degeneration is now 50 ohm and the pair
   180 um per side, which gives 5.8 dB at tt.

Tail reference overdrive
   A 2 um by 1 um reference had 0.32 V of saturation voltage, because the
   threshold at L = 1 um is only 0.25 V. The reference is now 4 um wide and
   the tail 80 um, which gives 0.20 V at ss_cold.

Offset from the length error
   One 180 um instance per side gave 16.7 mV of three-sigma output offset over
   40 mismatch seeds at tt. The kit draws one length error for each instance,
   which does not shrink with width and dominates at minimum length. Each side
   is now nine repeated instances, which gives 8 to 9 mV over two sets of 60
   seeds.

Compression at 200 mV
   The amplifier compresses 1.1 dB at 200 mV peak differential input at tt
   (0.2 dB at 100 mV). At the crest of such a swing the pair's drain reaches
   its saturation voltage, and a smaller load drop that would avoid it leaves
   too little current for the output swing. Sweeps of width, length,
   degeneration, load and tail current did not move it below 1 dB. The
   channel's compression row is judged on the whole channel, where the input
   to this amplifier at -22 dBm is set by the core's gain.

Pair in triode at fast, hot corners with worst-case passives
   With fast transistors, worst-case rppd and 85 C, the gain change at
   -22 dBm reached -1.18 dB at 1.08 V and -1.11 dB at 1.32 V, and -1.85 dB at
   ff_cold_wcs with vdd_if 60 mV low (conv, extracted core, make crossings).
   The pair's gates sit at the tails, near vdd_rf, so its drain-source
   voltage is its gate-source voltage less the load drop. There the
   gate-source voltage fell to 0.44 V and the drop rose to 0.34 V, which left
   the pair in triode before any signal arrived (ifamp_op). Each load now has
   a PMOS bleed beside it (M7, M8, 5 times a 50 uA PMOS reference mirrored
   from ib_if) that carries 0.24 mA of the side's 0.5 mA, so the drop is
   0.21 V at tt and the gain is unchanged within 0.3 dB. The same cases now
   read -0.42, -0.34 and -0.40 dB.

RF input stage and core
-----------------------

Input node too low at ss_cold
   With the M2 replica in saturation and gated from ib_rf, the input node fell
   to 0.14 V at ss_cold and M2 went into triode. The replica node was set by a
   balance of drain-induced barrier lowering between the PMOS mirror and the
   replica. M2R is now gated from M1's bias node and works in triode at
   1 um, which holds the input node at 0.25 V at tt and 0.20 V at ss_cold
   (sim/core/core_op.sp).

Unbalanced tails
   With M3 at 28 um the two tail transconductances were 9.1 and 6.8 mS
   (sim/core/rfin_ac.sp, tt). M3 sits at a drain voltage near the supply and
   M1's source moves with the input, so equal widths do not give equal
   transconductance. M3 is now 36 um, which gives 9.9 and 11 mS.

Input capacitance over its budget
   A 3 pF DC block left 221 fF at rf_in against the 220 fF budget. The block
   is now 5.4 pF (60 by 60 um), which leaves 201 fF at tt and 215 fF at
   ff_cold (sim/core/core_conv.sp).

Common-mode resonance too low
   At 4 to 5 nH the device and wire capacitance left no room for the
   capacitor between the tails, and the common-mode resonance reached only
   5.9 GHz at 4 nH (sim/core/tank_ac.sp, tt, schematic). The tank was then
   set to 3.5 nH with 46 fF between the tails, which put the common-mode
   resonance at 6.56 GHz at tt and 6.32 GHz at ss_cold on the schematic, for
   about 0.4 dB of gain against 4.5 nH. The drawn core later moved it again
   (Tank detuned by the drawn wiring, below).

DC in the ripple estimate
   A DFT that summed both end points of the window reported 123 uV of 2 fLO
   ripple that was really the tails' DC value. The project's DFT
   (benches/measure/wave.tcl) sums one end point only, and tests check that a
   DC level and a tone at another bin leave nothing at 5.2 GHz.

Channel
-------

Compression at a corner crossing
   The conversion bench at ff_cold_wcs (fast devices, worst-case passives,
   1.32 V, -40 C; ``make crossings``) gave a gain change of -1.20 dB at
   -22 dBm against the -1 dB limit, with 19.8 dB of small-signal gain. The
   core itself stays linear at that level (sim/core/core_conv.sp gives
   -0.03 dB at tt), but its 14 dB of gain puts about 135 mV peak
   differential at the IF amplifier's input, where the amplifier compresses.
   A 2 kohm rppd across the tank lowers the core's gain by 2.6 dB at tt, and
   the same bench then gave -0.69 dB at ff_cold_wcs and -0.25 dB at tt. The
   channel gain at tt fell from 18.7 to 16.1 dB, still far above the 6 dB row.

IIP2 floor from the solver
   The four-run IIP2 combination read 5.3 uV at 20 and 30 MHz with a 5 ps
   step and 10.4 uV with 4 ps (iip2, tt, schematic, no mismatch, 20 um
   switches), more than the product. The solver cut steps wherever each
   run's waveform asked, so
   the four runs' errors did not cancel. A 2.5 ps step, which the solver
   never cuts, brings the combination at 20 MHz to 0.03 uV.

IIP2 floor on a fifth-order bin
   With the 2.5 ps step the floor still read 3.4 uV at 30 MHz on the new
   core, whatever device was shifted (make iip2-rank). The bin holds the
   fifth-order product 3 f1 - 2 f2 - 2 fLO of the channel's compression.
   The floor is now read at 20 and 90 MHz, fourth-order bins whose nearest
   odd-order product is the seventh, where it is 0.05 uV.

Resistor warnings in the sign-off logs
   Every channel run logs r3_cmc warnings "V(i1,c) voltage is greater than
   specified by vmax" for the IF amplifier's loads and degeneration (XR1 to
   XR4), the quad's damping resistor (XRD) and the input stage's bias
   resistors (XR1 to XR3). They appear only before "Starting dynamic gmin
   stepping" of each operating point, which is the first plain Newton
   attempt, and never during a transient (iso run log, tt, schematic). The
   kit sets no vmax, so the model's own 9.9e9 V applies, and only a
   diverging Newton iterate reaches it. At the converged operating point
   every resistor terminal lies within the supply, at most 1.32 V from its
   vss body, so no resistor is driven outside its model's range. Nothing
   was changed.

LO path
-------

Buffers dead at the slow corners
   The first buffer was a chain of inverters, each AC-coupled and self-biased
   at its own trip point, with L = 0.2 um in the small-signal stages. At
   ss_cold and ss_hot the chain never switched (sim/lo/lo_path.sp), because
   the sum of the NMOS and PMOS threshold magnitudes is 0.94 V at
   L = 0.2 um against a 1.08 V supply, so an inverter at its trip point
   draws only about 1.5 uA/um and its gain at 2.6 GHz fell to 0.6 to 0.9 per stage. Lengths from 0.13 to 1 um were no
   better. The front end is now two split-gate class-A stages: both gates
   are AC-coupled to the input, the NMOS gate is self-biased from the stage
   output and the PMOS gate takes its bias from a diode, so each stage draws
   a set current at every corner. The chain now switches at all four corners
   and starts within 30 ns at ss_cold (startup).

Fanout in the AC-coupled stages
   Stages that grew in size gave a gain under 1 at ss_cold. The AC-coupled
   stages keep a fanout of 1 or less.

Splitter tail in triode
   A 75 um by 0.5 um tail sat in triode (0.16 V across it at tt) and gave
   1.33 mA instead of 1.5 mA. The tail is now 200 um at 2 mA, which is in
   saturation at ss_cold. The wide device now passes the class-AB stage's
   common-mode second harmonic, which is still open (doc/design_review.rst,
   DR3).

Quadrature with unequal polyphase capacitors
   Sizing the polyphase capacitors unequally to absorb the buffer load gave
   15 degrees of quadrature error. Equal capacitors in both branches give
   1.9 degrees at tt (startup).

Duty cycle from a skewed driver
   A driver with a skewed N/P ratio gave a 43% low time at tt but 26 to 33%
   at ss_cold with outputs short of the rail, because the delay difference
   scales with the corner's gate delay. The drivers are back to a 1:2 ratio
   and the low time is about 50% at tt (DR1, open).

Schematics that showed no topology
   The first leaf schematics were written by a Tcl script as devices with a
   net label on every pin, so the circuit could not be read from the drawing.
   They are now drawn in xschem with wires, and the writer is gone. The sorted
   netlists before and after were compared once and hold the same devices,
   sizes and nets.

Splitter swing against headroom
   With a resistor load alone the splitter could not reach 0.45 V per side:
   the conducting side must stay a saturation voltage above the tail, the
   other side tops out at the supply, and the load's DC drop grows with the
   resistance that sets the swing. A wider tail or a larger resistor made the
   conducting side clip, which raised the common-mode second harmonic and cut
   the swing to 0.34 V. The pair's loads are now PMOS current sources that
   carry most of the DC current, with rppd across them, which gives 0.41 V at
   tt and 0.42 V at ss_cold (sim/lo/losplit_path.sp).

Second harmonic from the class-AB stage
   Replacing the splitter's tail by an ideal current source only moved the
   second harmonic at ph0 from 19 to 15% (tt), so the wide tail was not the
   main path. The class-AB stage's outputs carry a common-mode second
   harmonic of 0.34 to 0.38 of the fundamental, which reached the outputs
   through the tail capacitance and the pair's gate-drain capacitance. A
   160 ohm and 96 to 122 fF low-pass at each pair gate, and M3 sized like
   M2 so that both class-AB outputs are equal, bring it to 3.2 to 5.9% at the
   polyphase outputs at tt (sim/lo/losplit_path.sp). A 330 ohm and 120 fF
   low-pass stopped the pair from switching.

Duty-cycle loop oscillates without the LO
   A loop that compared the buffer output's average with 0.264 vdd and
   steered the slicer's input held every gate low 47.3 to 48.2% at all seven
   corners with the LO on. With the LO off the drivers are linear with a gain
   near 100, the loop gain rises by about 70 dB, and the loop oscillated rail
   to rail; it also held the slicer's input at DC, so the self-bias loop could
   no longer be measured, and it settled in 48 ns at ss_cold. It was not
   kept.

Duty-cycle loop, second attempt
   Sensing the first driver's output instead of the final output and
   steering the slicer's input again held the low time at 47.5 to 48.4% at
   tt, ss_hot, ss_cold and ff_cold with the LO on (sim testbench, 60 ns).
   With the LO off, the slicer and the first driver sit at their trip points
   with about 30 dB of gain between them, so the loop gain is about 28 dB
   higher than with the LO on, and the driver's Miller pole turns the phase
   past -135 degrees between 60 and 150 MHz. The loop then had -43 degrees of
   margin at tt (stab). Compensating it for the LO-off case leaves a
   crossover near 1.5 MHz with the LO on, a time constant near 100 ns
   against the 100 ns start-up limit, and cutting its gain instead leaves no
   regulation with the LO on. Sensing the slicer output gave 33 to 38% at
   ss_cold, because its slow edges do not track the drivers' trip points.
   The loop was not kept. A detector that lowers the loop gain when the LO
   is absent is the remaining idea; the break-before-make window stays open
   (doc/design_review.rst, DR1).

LO splitter at 3 mA
-------------------

The splitter terminates the LO port in two rppd resistors (RT1 and RT2, 35
and 25 ohm) behind the DC block. The tap between them drives a common-gate
device (MCG) and, through CC, a common-source device (MCS), so out1 and out3
carry the LO in antiphase. A small NMOS pair (M4, M5, 0.6 mA tail) limits
the difference of out1 and out3 and drops their common mode. Two class-AB
push-pull stages (MN4 with MQ4, MN5 with MQ5) then drive lo_n and lo_p. Each
NMOS gate is self-biased from its own output and each PMOS gate takes a
mirrored bias, so each stage draws a set 0.4 mA at idle at every corner.

Hand analysis
~~~~~~~~~~~~~

Each polyphase output is one RC section of lo_p or lo_n loaded by the
buffer's input. With C the series or shunt capacitor, R its resistor,
C_L = 30 fF (25 fF of buffer input and 5 fF of wire) and tau = 2 pi f R C,
the high-pass output is tau / |1 + j tau (1 + C_L/C)| of lo_p and the
low-pass output 1 / |1 + j tau (1 + C_L/C)|. Their ratio is exactly j tau
whatever the load, so the quadrature holds by structure and the amplitude
ratio is tau. The rppd sheet and the cap_cmim area capacitance both move by
10% at the wcs and bcs corners, so tau is 1.0 at tt, 1.20 to 1.23 at ss_hot
and ss_cold and 0.80 at ff_cold. With C = 55 fF the weakest output is the
low-pass one at ss (0.48 of lo_p) and the high-pass one at ff_cold (0.49).
For 0.18 V at the buffer with the LO 3 dB weak, lo_p must reach 0.375 V
peak at ss_cold, and 0.52 V for 0.25 V at 0 dBm.

At the pole the two sections load lo_p with (1 + j)/X, where
X = 1/(2 pi f C) = 1.11 kohm, and the drains and wire at lo_p add about
j 0.5 mS. The splitter must therefore deliver about 0.52 V times 1.7 mS, or
0.9 mA peak, into each side. These are the floors:

* A class-A pair delivers at most 0.64 of its tail at the fundamental to each
  side, so 1.4 mA of tail and a 1 V peak-to-peak swing per side, which a
  pair over its tail cannot reach on 1.08 V.
* A push-pull stage draws about I/pi from the supply for a peak current I,
  0.29 mA per side, plus the idle current that keeps its gain at ss_cold
  (0.32 mA there, 0.4 mA at tt).
* The former active match carried the port's whole 6.3 mA peak in the
  common-gate and mirrored common-source devices, at least 6.3/pi = 2.0 mA
  each at 0 dBm, before the pair.

The load cuts that bring the splitter to 3 mA are the passive termination
(the port's power is absorbed by RT1 and RT2, and the balun sees only the
tap), the push-pull drive in place of a class-A pair at the polyphase, a
polyphase capacitor of about twice the buffer load (a larger one wastes
less signal but its admittance grows faster than the gain), and the
buffers' 25 fF inputs. The floor of this structure is about 2.3 mA at tt:
1.1 mA in the push-pull stages, 0.6 mA in the pair, 0.5 mA in the balun
and 0.15 mA of bias. The splitter draws 2.25 mA idle and 2.41 mA with the
LO at 0 dBm at tt (losplit_op and losplit_path, tt, schematic).

Results
~~~~~~~

Runs: ``tclsh scripts/blocksim.tcl sim/lo/losplit_path.sp CORNER
level_db=LEVEL``, schematic, with each buffer input modelled as 25 fF and
5 fF of wire. The amplitude is the smallest fundamental of ph0 to ph270,
the spread the largest over the smallest, the second harmonic the largest
of the four outputs, the balance the phase error of lo_p against lo_n, and
the current the splitter's supply without the 0.1 mA of ib_lo.

=========  =====  =========  ==========  =========  ===========  =========  ========  =========
Corner     LO     Amplitude  Spread      Quadrature Second       Balance    S11       Current
=========  =====  =========  ==========  =========  ===========  =========  ========  =========
tt         0      0.265 V    1.8%        0.25 deg   3.4%         0.23 deg   -16.4 dB  2.41 mA
tt         -3     0.246 V    1.7%        0.26 deg   2.3%         0.24 deg   -16.4 dB  2.35 mA
ss_hot     0      0.200 V    19.6%       0.10 deg   6.3%         0.08 deg   -16.0 dB  2.10 mA
ss_hot     -3     0.181 V    19.6%       0.18 deg   5.0%         0.16 deg   -16.0 dB  2.05 mA
ss_cold    0      0.230 V    18.1%       0.20 deg   9.2%         0.18 deg   -15.8 dB  2.09 mA
ss_cold    -3     0.220 V    18.3%       0.36 deg   7.9%         0.34 deg   -15.8 dB  2.03 mA
ff_cold    0      0.273 V    25.4%       0.41 deg   8.2%         0.39 deg   -16.2 dB  2.72 mA
ff_cold    -3     0.256 V    25.3%       0.35 deg   6.6%         0.33 deg   -16.2 dB  2.65 mA
=========  =====  =========  ==========  =========  ===========  =========  ========  =========

The splitter limits, so the amplitude moves little with the LO level. At
0 dBm the outputs miss 0.25 V at ss_hot (0.200 V) and ss_cold (0.230 V),
where lo_p reaches only 0.41 and 0.47 V against the 0.52 V above, because
the push-pull stages clip against the 1.08 V supply. The spread of 18 to
25% at the slow and fast corners is the tau of the corner, which no sizing
of one RC stage removes: the all-pass connection of the same stage gives
equal amplitudes but 2 atan(tau) - 90 degrees of quadrature error, 11
degrees at ss. The second harmonic is common to lo_p and lo_n and comes
from the push-pull stages' NMOS and PMOS asymmetry, with the high-pass
branch raising it by about 1.26. It meets 5% at tt only.

The LO port's S11 at 2.6 GHz was -10.95 dB at tt with the active match
(losplit_path, tt, before this change) and is now -15.8 to -16.4 dB at every
corner, set by the rppd termination and the 4.5 pF DC block in series.

With the present buffers and the core as the load, the LO path starts in
17.65 ns at tt and its gates' quadrature error reads 1.54 degrees (0.91 with
the LO 3 dB weak, 1.81 with it 3 dB strong), against 3.4 degrees before
(``signoff sim signoff/figlo.toml startup --corner tt``, schematic LO path).
Those buffers load the polyphase more than 25 fF, so this run is a check
that nothing broke, not a figure of the new path.

Active match over the budget
   The class-AB input stage matched the port with gm1 + gm2 of about 20 mS,
   so at 0 dBm its common-gate device and the mirrored common-source device
   each carried half-waves of the port's 6.3 mA peak, and the splitter drew
   6.07 mA at tt (losplit_path, tt, with the former buffers). The port is
   now terminated in rppd and the balun runs from a tap at 0.43 of the port
   voltage.

Pair driven from one gate
   A trial that drove one gate of a pair from the terminated port and held
   the other at AC ground gave 0.26 and 0.09 V at its drains, 175 degrees
   apart (losplit_path, tt, trial netlist). The tail moves by half the
   input, and its capacitance takes a common-mode current in quadrature. A
   neutralizing capacitor from the driven gate to the far drain moved the
   error between amplitude and phase without removing it. The balun now
   makes both phases, and the pair only limits their difference.

Push-pull output off centre
   With MN4 and MN5 at L = 0.13 um the outputs idled at 0.69 V at tt and
   0.71 V at ss_cold, so the PMOS side clipped first and the second
   harmonic at ph0 read 10 to 16% (losplit_path, trial netlist). A 12 um by
   0.25 um NMOS has a lower threshold and idles the outputs at 0.56 V at tt
   and 0.60 V at ss_cold.

Pair tail in triode
   The pair replica first sat at a third of the pair's current density, so
   bias_g was too low and M6 had 71 mV across it at tt and gave 0.53 mA for
   0.8 mA (losplit_op, tt). MR is now 0.7 um wide over 7.3 kohm, and M6 at
   6 times the reference gives 0.61 mA at tt and 0.59 mA at ss_cold with
   0.18 and 0.14 V across it. At ss_cold bias_g sits 0.155 V under vdd and
   MP2 is at the edge of saturation (21 uA for 25).

Common-mode diodes without current
   PMOS loads with their gates on the midpoint of the pair's outputs were
   meant to sink the pair's common-mode ripple. Beside the rppd loads they
   carried 1.5 uA at tt (losplit_op), so they did nothing and were removed.

Balun phase
   The common gate leads the common source, and lo_p and lo_n were 1.36
   degrees from antiphase at ss_hot and 0.85 at tt (losplit_path). A 2.1 fF
   cap_cmim, the smallest plate, on out1 brings the error to 0.08 to 0.39
   degrees at the four corners.

LO buffer with a non-overlap stage
----------------------------------

Self-biased inverters starved at ss_cold
   A front end of two self-biased CMOS inverters (1 and 1.5 um NMOS, twice
   that PMOS, L = 0.13 um) drew 6 uA per buffer at ss_cold, because
   Vthn + abs(Vthp) is close to vdd_lo there, and its second stage swung only
   0.06 V from a 0.18 V phase (sim/lo/lobuf_ideal.sp, ss_cold, vdd_lo 60 mV
   low). Lengths of 0.5 and 1 um did not help, since the gate grew faster than
   the gain. Both stages are now split-gate class-A stages, MP1 and MP2
   mirrored from MB and RB, so their current no longer rests on the threshold
   sum.

Slicer duty past the non-overlap window
   With the slicer DC-coupled to the class-A second stage, the sliced phase
   sat high for about 65% of the period at ss_cold. The NAND then had too short
   a window to pull its gate up, the gate reached only 0.63 V, the partner
   never tripped, and the cross-coupled pair stayed in one state
   (sim/lo/lobuf_ideal.sp, ss_cold). The slicer is AC-coupled again through
   75 fF and self-biased at its own trip point, so the sliced phase stays near
   50% and only its falling edges set the timing.

Non-overlap driver too slow at ss_hot and ss_cold
   The NAND (16 um series NMOS, 24 um PMOS on the sliced phase, 8 um on the
   partner) drove its gates in 41 ps at tt but did not toggle rail to rail
   at ss_hot (startup, ss_hot, extracted core). The gate starts to conduct
   a loop delay d after the partner rises through the conduction level and
   stops when its own sliced phase falls, so it stays below the level for
   T/2 - d, and the window of 37.5 to 45% asks for d between 19 and 48 ps
   at every corner. The NAND now has a 32 um stack and a 48 um PMOS on the
   sliced phase, and the slicer and its inverter are 4/8 um and 12/24 um, so
   every gate reaches the rails at ss_hot. The delay still spreads about
   3x from ff_cold to ss_hot, more than the gates' 2.5x, because the stack's
   NMOS has little overdrive when the partner crosses the level at ss_hot
   and much at ff_cold. The window is therefore missed at both ends.

   =======  ========  ===================  =========  =========  =========================
   Corner   Gap (ps)  Time below level     Rise (ps)  Fall (ps)  Run
   =======  ========  ===================  =========  =========  =========================
   tt       24.1      43.60 to 43.86%      29.5       21.9       lobuf_ideal, schematic
   ff_cold  14.3      46.25 to 46.32%      20.7       16.3       lobuf_ideal, schematic
   ss_hot   46.6      37.63 to 37.97%      43.5       32.9       startup, extracted core
   =======  ========  ===================  =========  =========  =========================

   At ss_hot with vdd_lo 60 mV low the startup bench gives 49.7 ps, 36.74 to
   37.18% and a 53.7 ps rise, and every phase toggles rail to rail 26.1 ns
   after the ramp starts. Three sizings of the stack and the partner PMOS
   were tried (16 and 32 um stacks, partner PMOS of 2, 4, 8 and 16 um), and none
   holds the window at both ss_hot and ff_cold, so the window stays open.

Pre-driver trip skewed toward the PMOS
   An inverter of 10 um NMOS and 32 um PMOS after the slicer held the sliced
   phase high for longer than half the period, so the gate's conduction no
   longer waited for its own sliced phase to rise. At ss_hot with vdd_lo
   60 mV low the slicer's swing no longer reached the raised trip point, and
   lo90 and lo270 stayed latched, one low and one high (startup, ss_hot,
   extracted core, skew case). The inverter is back to the slicer's own
   2:1 ratio.

Slicer input too slow at ss_hot
   The slicer and its inverter limit the edges at ss_hot, because the second
   stage delivers a near rail-to-rail sine whose slope at mid-rail is only
   about 7 mV/ps, and an inverter at its trip point draws little current
   there. A wider slicer loads the 75 fF coupling capacitor and its edges
   did not improve. A resistor between the partner pin and the partner gates
   was tried to add a delay that varies less over the corners than the
   devices do, but it slowed the partner gates at ss_hot as much as it
   delayed them at ff_cold, and it was not kept.

Buffer current against its load
   The dynamic current of a node is about 1.5 C V f, 4.7 uA per fF at tt
   (1.2 V, 2.6 GHz). The table gives the estimate for each node of one buffer
   and the figures measured with ideal phases (sim/lo/lobuf_ideal.sp, tt).

   ======================  ==============================================  ========  ========
   Node                    Load                                            C (fF)    I (mA)
   ======================  ==============================================  ========  ========
   out                     four 10 um quad gates, feed, NAND drains,       170       0.80
                           partner gates of the complementary buffer
   sliced                  NAND gates (MPA, MNA), MN4 and MP4 drains       48        0.22
   stage3                  MN4 and MP4 gates, slicer drains                16        0.07
   front end               MB, stage 1, stage 2 and slicer class-A bias    static    0.2
   ======================  ==============================================  ========  ========

   The estimate was 1.3 mA for the first NAND, and the deck read 1.31 mA per
   buffer with the LO at 0.25 V per phase and 1.08 mA with the LO off. With
   the 48 um PMOS and the 32 um stack the deck reads 2.01 mA per buffer and
   1.40 mA with the LO off, against the budget of 1 mA.
   With the final sizes the estimate is 0.80 mA at out, about 0.5 mA at
   sliced (110 fF of NAND gates and drains), 0.2 mA at stage3 (45 fF) and
   0.2 mA of front-end bias, a floor of about 1.7 mA. The 48 um pull-up is
   what the 40 ps rise at ss_hot asks into 170 fF, so 1 mA needs a lighter
   gate load, not a leaner chain.
   The idle current is the slicer at its trip point holding MN4, MP4 and the
   NAND near mid-rail. A slicer that rests at a rail with the LO off, and a
   partner input that loads the complementary phase less, are the cuts that
   remain.

Drawn core
----------

Stale layout read back
   Magic's load command reads the .mag that the previous run left in
   build/layout, so a rebuilt cell was painted over its old copy, which gave
   false DRC errors and once made the extraction spin. Each layout script now
   deletes its own .mag before it loads the cell.

Children rewritten by the parent
   The parent script first ended with writeall, which wrote figlo_rfin and
   its devices again on the grid that the parent had rescaled. The bias
   devices came back with L = 0.12 um, and LVS and DRC (Gat.a, V1.c) failed
   on both cells. The parent now saves only itself.

Tank detuned by the drawn wiring
   The extracted tails carry 67.5 fF of wiring each (signoff extract), far
   over the 25 fF of room that the tank was given. Of it, 27 fF is the
   coupling between the interleaved source and drain strips of the four
   switches on each tail and their mid nodes, 15 fF goes to vss and 9 fF to
   vdd along the tail wires to the cell's edges, and 7 fF is M1's own strips.
   With the schematic tank (3.1 nH, 46 fF between the tails) the extracted
   core resonated at 4.75 GHz at tt, 4.82 GHz at ss_cold and 4.38 GHz at
   ff_cold, with the common mode at 5.39 GHz at ff_cold (sim/core/tank_ac.sp,
   extracted). Three attempts to put both slow and fast corners within
   0.1 GHz of 5.25 GHz are recorded below, and none did.

   1. 3.5 to 3.1 nH with the capacitors unchanged, on the schematic:
      5.21, 5.29 and 4.79 GHz at tt, ss_cold and ff_cold. The two corners
      are 0.50 GHz apart. The spread follows the on-switches' resistance,
      which is lower at ff_cold and shows more of the IF capacitors to the
      tails; smaller IF capacitors narrowed it (attempt 2).
   2. IF capacitors (CMP, CMN) from 15 to 5 um on a side, on the schematic
      at 3.1 nH: the corners came to 0.33 GHz apart, at 4.98 and 4.64 GHz,
      with the core's gain unchanged (10.5 dB, benches/rfcore.sp, tt). Not
      kept, because it lowered both corners and left more RF on the IF
      amplifier's input.
   3. On the extracted core, a smaller inductance with more capacitance
      between the tails. At 2.4 nH with CB at 5.5 um the corners were 5.55
      and 5.17 GHz; with CB at 7 um (75 fF) they were 5.06 and 4.79 GHz at
      2.4 nH, 5.31 and 5.05 GHz at 2.2 nH and 5.44 and 5.20 GHz at 2.1 nH.
      The tank is now 2.15 nH with CB at 7 um: 5.37 GHz at tt and ss_cold,
      5.40 GHz at ss_hot and 5.13 GHz at ff_cold, with the common mode at
      6.81 GHz or more. The corners are 0.25 GHz apart, so the best that a
      single tuning can do is 0.125 GHz from 5.25 GHz at each, and that is
      where it sits.

   The smaller inductance costs gain. The core's gain into the IF amplifier
   fell from 10.5 dB (3.1 nH) to 7.6 dB (2.15 nH) on the schematic at tt
   (benches/rfcore.sp). Shorter source and drain strips on the switches,
   which would remove part of the 27 fF and let the inductance grow again,
   were not tried.

Phase centroids in four rows
   With the quad's four rows holding mirrored path units, each phase has its
   gates in two rows. Placing every phase in one outer and one inner row, so
   that all phases see the same feeds, put the centroids of lo0 and lo180
   3.7 um above the array's centre and those of lo90 and lo270 3.7 um below
   it, because only the two outer or the two inner rows are centred. The
   quad is now two rows of eight units (doc/quad_placement.rst), where every
   phase has two gates in each row and its centroid on the centre.

Mid pads against the inner strips
   The first two-row quad joined each mid node with 0.5 um via pads on the
   inner source and drain bars, which left 0.16 um of Metal2 to the inner
   strips and gave 32 M2.b errors (signoff drc). The pads there are now
   0.3 um wide.

Layout fault lost in the redraw
   After the quad was redrawn in two rows, the layout fault's patch no longer
   applied (signoff run, faults), because the unit table it edits had moved.
   The patch was made again against the new table, where MU1's riser lands
   on the lo90 bus and nothing else moves. LVS then reports that lo0 lacks one
   gate and lo90 has one more, with no open net.

Tank detuned by the narrower switches
   Narrowing the switches from 20 um (four fingers) to 10 um (two fingers)
   took capacitance off the tails, and the extracted core with the old tank
   (2.2 nH, CB at 7 um) resonated at 6.06 GHz at tt, 5.93 GHz at ss_hot and
   6.11 GHz at ff_cold (sim/core/tank_ac.sp, extracted). CB is now 8.93 um
   (121 fF), which gives 5.28 GHz at tt, 5.15 GHz at ss_hot and ss_cold and
   5.35 GHz at ff_cold, with the common mode at 8.68 GHz or more. The spread
   has turned round: the fast corner is now the highest, because the MIM
   capacitors' tolerance (10% either way) now outweighs the on-switches'
   resistance, which is twice what it was. The corners lie 0.21 GHz apart, so
   the best single tuning sits 0.10 GHz from 5.25 GHz at both ends, and the
   0.1 GHz window is still missed by about 4 MHz at ss_hot and 2 MHz at
   ff_cold. Sizes from 8.5 to 9.5 um only moved the centre. Smaller output
   capacitors (CMP, CMN) narrow the spread again, to 0.12 GHz at 10 um on a
   side, but they were left at 15 um, because they filter the RF at the IF
   amplifier's input. Both trials ran tank_ac on copies of the extracted
   netlist with the capacitors' sizes edited.

   The drawn core's gain into the IF amplifier is now 9.96 dB at tt,
   9.36 dB at ss_hot, 10.92 dB at ss_cold and 9.85 dB at ff_cold, against
   8.30, 8.16, 9.67 and 8.19 dB with 20 um switches, and 9.40 dB at tt on
   the schematic (rfcore, extracted, signoff/figlo_rfcore.toml).

Notch between the via and the end strips
   With two fingers the tail and output vias sat between the bar's end
   strips, 0.16 um from them, and the 0.5 um pads stood 0.05 um out of the
   0.4 um bar. DRC failed on M2.b at 32 places in the quad. The via's
   Metal2 pad is now the bar's own height.

Riser coupling with two fingers
   The shorter gate bar of a two-finger switch brought the two risers of a
   unit to 0.37 um apart across the band. lo90 coupled 0.648 fF to lo180 and
   0.432 fF to lo0, and the phase loads spread by 1.50 fF (coupling report,
   extracted). Each riser now jogs out from its bar as far as the well strap
   allows, and the loads lie within 0.44 fF.

Real-number model
-----------------

Compression from the single-tone point
   The first model took each block's cubic from its gain change at the
   -22 dBm level alone. Its two-tone intercept came out at -3.4 dBm against
   -5.58 dBm on the transistors (iip3 bench, extracted, tt), and at -12 dBm
   it compressed 0.5 dB less than the channel. The class-AB input stage
   loses almost no gain to a single tone at -22 dBm (-0.004 dB at the IF
   amplifier's input, front run, tt) while it makes third-order products
   under two tones, so its single-tone point says little about its
   intercept. The block runs now include two-tone runs.

Two-tone products on second-order ones
   The first two-tone block run used tones at 5.30 and 5.35 GHz, which put
   the lower third-order product on the IF difference (50 MHz) and the upper
   one on the second harmonic of the lower IF tone (200 MHz). The two
   products then disagreed in phase by 130 degrees. With tones at 5.275 and
   5.30 GHz (products at 50 and 125 MHz, clear of second-order terms) they
   still differed by a factor of 4.4 in size, so the run now uses the
   specification's tones, 5.25 and 5.26 GHz, over a 100 ns window, and the
   larger product sets the intercept.

Fifth-order fit to both points
   A fifth-order polynomial fitted to the -22 dBm gain change and the
   two-tone intercept of each block reproduced both figures at their own
   levels, but it extrapolated badly: at tt it put the channel's gain 0.30 dB
   low at -16 dBm and 1.87 dB low at -12 dBm (channel transients with the
   extracted core: 13.01 and 11.85 dB), and its intercept at -30 dBm tones
   read -3.2 dBm. The products of the input stage at 5.25 and 5.26 GHz lie
   166 and 40 degrees from the phase that a memoryless cubic would give, so
   no static polynomial holds both figures. The model now keeps the cubic of
   each block's intercept, cascaded. At tt it gives 13.48, 12.95 and
   11.76 dB at -22, -16 and -12 dBm against 13.53, 13.01 and 11.85 dB on the
   transistors, and an intercept of -4.95 dBm. Its gain change at -22 dBm
   (-0.17 dB) is 0.05 dB more than the channel's, and the model bench prints
   the blocks' own -22 dBm figures beside it.

IF pole lost under a fault
   The model bench first took the IF amplifier's pole as the frequency where
   its gain fell 3 dB. With the degeneration fault planted, the gain fell
   only from 0.149 to 0.118 and then rose again above 3 GHz through the
   pair's feedthrough, so no pole was found and the bench stopped (model
   bench on a patched copy, tt). The pole is now the one-pole corner that
   gives the gain at ten times the IF: 790 MHz on the clean design, where the
   3 dB point is 792 MHz, and 1.11 GHz with the fault.

Band-pass from a held LO
   The model's band-pass was first fitted to an AC run of the input stage
   and tank with the LO held, one switch path on: 5.62 GHz with a Q of 1.5
   at tt. Against channel transients it was 0.20 dB high at 5.15 GHz and
   0.17 dB low at 5.35 GHz. It is now fitted to the front's gains at 5.15,
   5.25 and 5.35 GHz with the LO tracking (doc/model_sweeps.rst).

Input stage with balanced tails
-------------------------------

Balanced tails, hand analysis
   M1 and M3 used to carry 0.94 and 1.30 mA at tt (sim/core/core_op.sp,
   schematic). M2 and M3 shared a gate bias, but M2's drain sat at the input
   node (0.25 V) and M3's at the tail (1.18 V), and at L = 0.13 um the drain
   voltage moves the current by about a third over that range, so no width
   ratio held at every corner. M3 is now M2's size and drives tail_n through
   a cascode M4 of M1's size whose gate is gate_cg. M1 and M4 carry the same
   current with the same gate, so their sources sit at the same voltage, and
   M3's drain is held at the input node. M2 and M3 then have the same size,
   gate-source voltage (R2 and R3 carry no DC current) and drain-source
   voltage, so they carry the same current, and so do the tails. The only
   consistent solution is I(M1) = I(M2) = I(M3) = I(M4), whatever the corner,
   which the operating point confirms to 1e-10 at every corner
   (doc/operating_points.rst).

   The cascode costs gain. The node between M3 and M4 carries M3's drain
   and M4's source and gate, about 200 fF against M4's 9.7 mS, a pole near
   8 GHz. At 5.25 GHz the AC current into tail_n is 0.77 of that into tail_p
   and lags by 15 degrees (AC run of the stage and core, tt). M3 also
   carries 0.96 mA in place of 1.30 mA. The conversion gain on the schematic
   fell by 0.56 dB at tt and 0.43 dB at ss_hot (conv), and the drawn core's
   gain into the IF amplifier by 0.2 to 0.3 dB (rfcore, extracted). M4 shields
   tail_n from M3's gate, and the common-mode reverse path now reads under
   -33 dB (iso, extracted, tt).

Headroom stack at ss_cold
   The supply at ss_cold is shared by three drops in series, MQ's Vds, M1's
   Vgs and the input node, which is M2's Vds: 1.08 V = 0.17 + 0.69 + 0.22 V.
   M1's Vgs is fixed by its size and current, so every millivolt given to
   M2's margin is taken from MQ's. MQ's saturation voltage was lowered
   instead, from 0.225 to 0.115 V, by a W/L of 120 at a channel of 0.5 um
   and half the current: the replica now runs at 1/20 of M1 (M1R 2 um).
   MP is twice MQ, so MC keeps MB's own geometry and mirrors it at a ratio
   of one. This leaves 54 mV on MQ and 42 mV on M2 at ss_cold
   (sim/core/core_op.sp).

Replica source too narrow to draw
   The replica current halved, so M2R's resistance had to double, which
   first gave M2R a width of 0.6 um. The kit's generator draws such a device
   with 0.08 um2 of Metal2 on each strip and its gate pads 0.18 um from the
   strips, and DRC failed on M2.d and M2.b. A 1 um device with a longer
   channel gave the same resistance at ss_cold (1.15 um), but its
   resistance rose with temperature so much that at ss_hot the input node
   went to 0.33 V and M1's gate to 0.09 V below vdd, with MQ in triode
   (sizing runs, ss_hot). M2R is now two 1 um by 0.13 um devices in series
   (M2R and M2S), which hold the input node at 0.224 V at ss_cold and track
   the temperature as the single short device did.

Narrow fingers in the bias diode
   A first try at halving MC's current split MB into two 1.7 um fingers
   with MC as one of them. The narrower fingers raised MB's threshold, and
   M2 and M3, mirrored from MB, rose from 0.92 to 1.16 mA at ss_cold, over
   the current budget and with 229 fF at rf_in at ff_cold (sizing runs).
   MB keeps its 3.6 um finger and MP is twice MQ.

PMOS mirror strips against the gate pads
   The 0.5 um channel widens the PMOS generator's gate pads, which came
   within 0.15 um of the Metal2 on the full-length strips of MP and MQ, and
   DRC failed on M2.b at every finger. The layout gives the strips 80% via
   coverage, which keeps the pads clear.

Input stage results
   With the balanced stage the conversion bench reads as below (conv,
   schematic with ``--schematic``, extracted core without it), and the
   common-mode reverse path from the tails to rf_in at 2.6 and 5.2 GHz
   reads -33.9 to -35.1 dB (iso, extracted, every corner). The drawn core
   passes DRC and LVS, and its gain into the IF amplifier is 7.74 dB
   (ss_hot) to 9.27 dB (ss_cold), with 13.55 to 16.59 dB at the IF
   amplifier's output (signoff/figlo_rfcore.toml, rfcore).

   =========  ==========  ========  ==========  ===========  ==========  ========  ==========  ===========
   Corner     Gain, sch.  S11, sch  -22 dBm     rf_in, sch.  Gain, ext.  S11, ext  -22 dBm     rf_in, ext.
   =========  ==========  ========  ==========  ===========  ==========  ========  ==========  ===========
   tt         12.22 dB    -15.70    -0.109 dB   192 fF       13.26 dB    -12.95    -0.123 dB   262 fF
   ss_hot     12.31 dB    -15.64    -0.166 dB   177 fF       13.31 dB    -12.75    -0.186 dB   250 fF
   ss_cold    15.69 dB    -16.02    -0.132 dB   193 fF       16.77 dB    -13.31    -0.168 dB   262 fF
   ff_cold    12.71 dB    -15.22    -0.095 dB   213 fF       13.54 dB    -12.84    -0.100 dB   279 fF
   =========  ==========  ========  ==========  ===========  ==========  ========  ==========  ===========

Sign-off measurements
---------------------

Conduction level of the switches
   The startup and conv benches judge break-before-make at the gate voltage
   where one quad switch (sg13_lv_pmos, 20 um, L = 0.13 um, 4 fingers) starts
   to conduct, not at vdd/2. Each deck sweeps the gate of one such switch in
   a DC run on its own supply sources, with its source at the tails' DC
   voltage (vdd in startup, the tails' operating point in conv), its bulk at
   vdd and its drain 50 mV below its source. The level is the gate voltage at
   which it carries 10 uA, 0.5 uA per um of width. At 1 uA per um the level
   fell 33 to 42 mV under vdd - abs(Vth) at every corner, while 0.5 uA per um
   lands within 10 mV of it. A check of the switch alone with its source at
   vdd gave these levels against the model's own threshold at the same bias:

   =======  =========  =========================  ========================
   Corner   vdd        vdd - abs(Vth)             Level at 0.5 uA per um
   =======  =========  =========================  ========================
   tt       1.20 V     0.770 V                    0.776 V
   ss_hot   1.08 V     0.620 V                    0.627 V
   ss_cold  1.08 V     0.546 V                    0.536 V
   ff_cold  1.32 V     0.909 V                    0.914 V
   =======  =========  =========================  ========================

   The startup bench reads the same levels (0.776, 0.627, 0.536 and 0.914 V).
   In conv the tails sit about 11 mV under vdd, through the tank inductors'
   series resistance, and the level moves down with them. The op, the sweep
   and the four saved gates add about 4 CPU seconds to a conv run (139.7 s
   without, 144.0 s with, tt, extracted core, block run of each deck).

Complementary gates overlap at the conduction level
   The gap between the conduction windows of lo0 and lo180 (and of lo90 and
   lo270) is negative at tt, ss_hot and ff_cold, so both switches of a pair
   conduct together at every commutation:

   =======  =======  =========  ==========  ============================  ==========  =======
   Corner   Level    lo0/lo180  lo90/lo270  Time below, lo0 lo90 lo180    Largest     gain_db
                     gap        gap         lo270                         difference
   =======  =======  =========  ==========  ============================  ==========  =======
   tt       0.765 V  -10.0 ps   -9.4 ps     52.47, 52.34, 52.46, 52.32%   0.015%      13.649
   ss_hot   0.616 V  -4.5 ps    -1.3 ps     51.11, 50.30, 51.06, 50.33%   0.045%      13.574
   ss_cold  0.525 V  +10.2 ps   +18.1 ps    47.24, 45.21, 47.21, 45.23%   0.029%      16.993
   ff_cold  0.902 V  -9.6 ps    -8.2 ps     52.25, 51.93, 52.31, 51.92%   0.063%      13.984
   =======  =======  =========  ==========  ============================  ==========  =======

   These are conv runs with the extracted core (signoff sim of
   signoff/figlo.toml). The gain spreads by 3.42 dB over the four corners,
   with ss_cold, the one corner with a gap, the highest. The startup bench
   gives gaps of -11.4 and -10.4 ps at tt, -4.8 and -2.5 ps at ss_hot, +12.0
   and +17.5 ps at ss_cold and -10.3 and -8.8 ps at ff_cold. The buffers hold
   each gate low for 47 to 49.4% of the period at vdd/2 at tt, ss_hot and
   ff_cold, and the switches' level lies 0.08 to 0.24 V above vdd/2 there, so
   every gate stays under it for over 50%. Only at ss_cold does the level sit
   under vdd/2. The gap of at least 5 ps is missed at three corners, and the
   fix belongs to the LO path, whose last stage must trip near the switches'
   threshold. The time below the level of complementary phases agrees within
   0.07% of the period at every corner, inside the 0.5% budget.

IIP2 refused without mismatch
   The iip2 bench without mismatch gives a 10 MHz product of 5.15 uV and a
   one-tone 10 MHz floor of 6.48 uV (tt, schematic), so the measure refuses
   the figure. The floor comes from a slow settling of the channel: moving
   the window's start from 20 to 120 ns changes it from 19 uV to between 1
   and 10 uV, and it does not change with reltol 1e-5 or a 2.5 ps step. The
   same refusal takes four of the 10 mismatch seeds, those with the smallest
   products. It is not mended, because a start late enough to settle the
   floor by another 10 dB would cost about 70 ns per run. doc/iip2.rst gives
   the seeds.

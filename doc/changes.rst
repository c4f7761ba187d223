Changes from the published circuit
==================================

FIGLO ports the folded current-commutating sub-harmonic mixer with an LC tank
described in "High LO-RF isolation of zero-IF mixer in 0.18 um CMOS
technology" (Analog Integrated Circuits and Signal Processing, 2006,
section 2). The published mixer runs from 2.5 V in a 0.18 um CMOS process and
was measured single-ended on wafer. FIGLO keeps its topology and moves the
following.

Supply and devices
------------------

The supply drops from 2.5 V to 1.2 V (1.08 to 1.32 V) and every device is a
thin-oxide sg13_lv transistor. The published stage budget of two transistor
drops was written for thresholds that are a small part of 2.5 V. At 1.08 V and
-40 C a minimum-length sg13_lv NMOS needs about 0.6 V, so each stage was
reworked for headroom as described below.

Input stages and headroom
-------------------------

The published class-AB micromixer stage biases its common-source devices from
a diode on the input node, which needs two gate-source voltages (about 1.3 V at
the slow cold corner). In FIGLO the input node is no diode. M2 and M3 are
AC-coupled to the input through cap_cmim and take their gate bias through rppd
from a replica, M1 stays common-gate with its source on the input node, and the
input node settles near 0.2 V. The input admittance is still gm1 + gm2 and the
stage stays class AB. Every bias node is held at least 0.15 V under the supply
so that an on-chip PMOS mirror can feed it in the product.

The LO splitter does not use that stage. Matched actively, the class-AB stage
would carry the LO port's 6.3 mA peak at 0 dBm and draw over 4 mA on its own,
so the LO port is terminated in rppd and a common-gate and common-source balun
runs from a tap of the termination. A limiting NMOS pair drops the balun's
common-mode second harmonic and its imbalance, and two class-AB push-pull
stages drive the polyphase, 0.49 V peak per side at tt and 0.41 V at ss_hot
(sim/lo/losplit_path.sp, schematic). The splitter draws 2.41 mA at tt with
the LO on, and S11 at 2.6 GHz is -16.4 dB at tt.

LO generation and buffers
-------------------------

The published design drives the switches from the polyphase filter directly.
FIGLO puts a CMOS inverter buffer behind each of the four polyphase outputs so
that the switches are driven rail to rail. Every stage whose input is not yet
rail to rail is AC-coupled and self-biased at its own trip point, so no stage
slices another's waveform off centre. The last stage is a NAND whose second
input is the complementary phase's gate, so a gate can fall only once its
complement has risen past the switches' conduction level (break before
make, with a gap of 14 ps or more at every corner).

Switching core and tank
-----------------------

The switches are PMOS devices in triode driven rail to rail, working as a
passive current-commutating quad with no DC current. Each conducting path is a
series pair gated by two adjacent LO phases, which commutates at twice the LO
frequency. The tank inductors are lumped models with a Q of 8 (the published
tank had 2.5 nH and a Q of 3.56) and sit outside the drawn core. Part of the
tank capacitance is a cap_cmim between the two tails, which leaves the full
capacitance for the differential RF and moves the common-mode resonance away
from 2 fLO.

Differential output
-------------------

The published mixer ends in a differential-to-single-ended amplifier for wafer
probing. FIGLO keeps the IF differential, as the zero-IF baseband filter that
it drives expects, and its resistively loaded NMOS pair drives 5 kohm in
parallel with 0.5 pF on each side. The pair's gates sit at the tails, near
the supply, so its drains keep only its gate-source voltage less the load
drop. A PMOS bleed beside each load carries half of the side's current past
it, which keeps the pair in saturation with fast transistors at 85 C.

Passives
--------

Every resistor is the kit's rppd and every capacitor the kit's cap_cmim. The
published parasitic-only tank capacitance is replaced by device, wiring and
MIM capacitance. The tank is 2.2 nH with 121 fF between the tails, tuned on
the extracted core with 10 um switches, where it resonates at 5.15 GHz
(ss_hot) to 5.35 GHz (ff_cold) (sim/core/tank_ac.sp).

Operating points
================

Each block's devices at tt (1.2 V, 27 C) and ss_cold (1.08 V, -40 C), from the
block testbenches run with ``tclsh scripts/blocksim.tcl DECK CORNER``. All
netlists are the schematics. Currents are drain currents, voltages are
Vgs / Vds / Vdsat in volts (magnitudes for PMOS). The LO is off in these runs
unless a row says otherwise.

RF input stage and core
-----------------------

Run: sim/core/core_op.sp (RF port terminated in 50 ohm, lo0 and lo90 held
low, 100 uA into ib_rf).

=========================  ==========  =============================  =============================  ==========================
Device                     W/L (um)    tt                             ss_cold                        Region
=========================  ==========  =============================  =============================  ==========================
M1 common gate             40/0.13     0.944 mA, 0.601/0.936/0.182    0.906 mA, 0.682/0.864/0.164    saturation
M2 common source, input    40/0.13     0.944 mA, 0.615/0.251/0.201    0.906 mA, 0.696/0.203/0.182    saturation, 21 mV margin
M3 common source, tail     36/0.13     1.30 mA, 0.615/1.181/0.202     1.20 mA, 0.696/1.063/0.182     saturation
MB bias diode              3.6/0.13    100 uA, 0.615/0.615/0.199      100 uA, 0.696/0.696/0.179      saturation
MC mirror                  3.6/0.13    95 uA, 0.615/0.523/0.199       85 uA, 0.696/0.369/0.179       saturation
MP PMOS diode              8/0.3       95 uA, 0.677/0.677/0.27        85 uA, 0.711/0.711/0.225       saturation
MQ PMOS mirror             8/0.3       88 uA, 0.677/0.348/0.27        70 uA, 0.711/0.195/0.225       triode edge at ss_cold
M1R replica of M1          4/0.13      88 uA, 0.615/0.615/0.187       70 uA, 0.673/0.673/0.155       saturation
M2R replica source         1/0.13      88 uA, 0.852/0.237/0.32        70 uA, 0.885/0.212/0.28        triode by design
Switches (16)              20/0.13     Vgs 1.19 when on, Vds near 0   Vgs 1.07 when on               triode, no DC current
=========================  ==========  =============================  =============================  ==========================

Bias nodes at ss_cold, against the 0.15 V that a PMOS mirror needs:

======================  ========  ================
Node                    Voltage   Margin to vdd
======================  ========  ================
M1 gate (gate_cg)       0.885 V   0.195 V
ib_rf, M2 and M3 gates  0.696 V   0.384 V
input node              0.203 V   (M2's Vds)
tails                   1.063 V   and 1.067 V
======================  ========  ================

LO splitter and buffers
-----------------------

Runs: sim/lo/losplit_op.sp for the splitter and sim/lo/lo_op.sp for the
buffers (LO source off, 100 uA into ib_lo).

=========================  ==========  =============================  =============================  ==========================
Device                     W/L (um)    tt                             ss_cold                        Region
=========================  ==========  =============================  =============================  ==========================
MB1 bias diode             10/0.5      100 uA, 0.441/0.441/0.186      100 uA, 0.506/0.506/0.154      saturation
MB2 mirror                 2.5/0.5     24 uA, 0.441/0.712/0.180       21 uA, 0.506/0.536/0.147       saturation
MB3 mirror                 10/0.5      103 uA, 0.441/0.519/0.186      91 uA, 0.506/0.331/0.154       saturation
MR1 replica of M1          2/0.13      47 uA, 0.637/0.637/0.192       38 uA, 0.695/0.695/0.161       saturation
MR2 replica of M2          2/0.13      25 uA, 0.555/0.555/0.166       21 uA, 0.628/0.628/0.137       saturation
M1 common gate             28/0.13     403 uA, 0.559/0.798/0.162      334 uA, 0.632/0.733/0.137      saturation
M2 common source, input    28/0.13     403 uA, 0.555/0.325/0.175      334 uA, 0.628/0.278/0.148      saturation
M3 common source           28/0.13     618 uA, 0.555/1.083/0.176      497 uA, 0.628/0.978/0.149      saturation
M4, M5 pair                48/0.13     1.40 mA, 0.635/0.599/0.201     1.35 mA, 0.716/0.443/0.186     saturation
M6 tail                    260/0.5     2.79 mA, 0.441/0.249/0.196     2.70 mA, 0.506/0.194/0.164     saturation, 30 mV margin
MP1 PMOS diode             16/0.5      24 uA, 0.488/0.488/0.162       21 uA, 0.544/0.544/0.130       saturation
MP2 PMOS mirror            16/0.5      25 uA, 0.488/0.645/0.162       21 uA, 0.544/0.452/0.130       saturation
MP3 PMOS mirror            32/0.5      47 uA, 0.488/0.316/0.162       38 uA, 0.544/0.170/0.130       saturation, 40 mV margin
MPD load bias diode        4/0.13      103 uA, 0.681/0.681/0.263      91 uA, 0.749/0.749/0.221       saturation
ML4, ML5 PMOS loads        48/0.13     1.02 mA, 0.681/0.352/0.256     0.92 mA, 0.749/0.443/0.214     saturation
Buffer MN1, MN2            3/0.13      98 uA, 0.636/0.636/0.208       57 uA, 0.666/0.666/0.160       saturation
Buffer MP1, MP2            4/0.13      98 uA, 0.681/0.564/0.261       57 uA, 0.716/0.414/0.193       saturation
Slicer MN3, MP3            4/0.13      102 uA at 0.604 V              9.9 uA at 0.535 V              near subthreshold at ss_cold
=========================  ==========  =============================  =============================  ==========================

With the LO on, the splitter's tail dips to 0.146 V at ss_cold, so M6 and
the conducting pair device spend part of each cycle in triode.

Bias nodes at ss_cold:

======================================  ================
Node                                    Margin to vdd
======================================  ================
gate_cg (M1 and pair gate bias)         0.170 V
bias_cs (M2 and M3 gates)               0.452 V
splitter PMOS bias                      0.544 V
ib_lo                                   0.574 V
PMOS load bias                          0.749 V
buffer PMOS bias                        0.716 V
buffer NMOS self-bias (gate_n1)         0.414 V
======================================  ================

The drivers after the slicer sit at logic levels with the LO off.

Bias nodes at ss_cold:

======================================  ================
Node                                    Margin to vdd
======================================  ================
gate_cg (M1 and pair gate bias)         0.170 V
bias_cs (M2 and M3 gates)               0.452 V
splitter PMOS bias                      0.544 V
ib_lo                                   0.574 V
buffer PMOS bias                        0.716 V
buffer NMOS self-bias (gate_n1)         0.414 V
======================================  ================

IF amplifier
------------

Run: sim/ifamp/ifamp_op.sp (inputs at vdd - 30 mV through 500 ohm, 5 kohm and
0.5 pF on each output, 50 uA into ib_if). One of the nine pair instances on
each side is shown.

=========================  ==========  =============================  =============================  ==========================
Device                     W/L (um)    tt                             ss_cold                        Region
=========================  ==========  =============================  =============================  ==========================
Pair, each of 9 per side   20/0.13     56.9 uA, 0.526/0.240/0.138     53.6 uA, 0.591/0.305/0.108     saturation
M3 tail                    80/1        1.025 mA, 0.514/0.619/0.248    0.965 mA, 0.556/0.433/0.204    saturation
M4 reference               4/1         50 uA, 0.514/0.514/0.248       50 uA, 0.556/0.556/0.204       saturation
=========================  ==========  =============================  =============================  ==========================

At ss_cold ib_if sits at 0.556 V (0.524 V under vdd), the load drop is
0.317 V (under the 0.4 V that keeps the pair in saturation) and the outputs
sit at 0.763 V. The pair's margin to saturation is smallest at the ff_hot_low
crossing, 27 mV.

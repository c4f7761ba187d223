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
M1 common gate             40/0.13     0.962 mA, 0.606/0.920/0.183    0.926 mA, 0.687/0.848/0.166    saturation
M2 common source, input    40/0.13     0.962 mA, 0.615/0.271/0.201    0.926 mA, 0.696/0.224/0.182    saturation, 42 mV margin
M3 common source, tail     40/0.13     0.962 mA, 0.615/0.271/0.201    0.926 mA, 0.696/0.224/0.182    saturation, as M2
M4 cascode of M3           40/0.13     0.962 mA, 0.606/0.920/0.183    0.926 mA, 0.687/0.848/0.166    saturation, as M1
MB bias diode              3.6/0.13    100 uA, 0.615/0.615/0.199      100 uA, 0.696/0.696/0.179      saturation
MC mirror                  3.6/0.13    107 uA, 0.615/0.751/0.199      95 uA, 0.696/0.567/0.179       saturation
MP PMOS diode              120/0.5     107 uA, 0.449/0.449/0.143      95 uA, 0.514/0.514/0.115       saturation
MQ PMOS mirror             60/0.5      52 uA, 0.449/0.323/0.143       42 uA, 0.514/0.169/0.115       saturation, 54 mV margin
M1R replica of M1          2/0.13      52 uA, 0.645/0.645/0.197       42 uA, 0.705/0.705/0.167       saturation
M2R replica source         1/0.13      52 uA, 0.796/0.150/0.286       42 uA, 0.840/0.135/0.249       triode by design
M2S replica source         1/0.13      52 uA, 0.877/0.081/0.336       42 uA, 0.911/0.071/0.291       triode by design
Switches (16)              20/0.13     Vgs 1.19 when on, Vds near 0   Vgs 1.07 when on               triode, no DC current
=========================  ==========  =============================  =============================  ==========================

M3 and M4 carry exactly M2's and M1's operating points, because M4 holds
M3's drain at the input node (doc/design_notes.rst, balanced tails). MQ
gives 42 uA where MP's half is 47 uA at ss_cold (52 against 53 uA at tt),
because its Vds is 0.17 V against MP's 0.51 V. MC gives 95 to 107 uA for
MB's 100 uA, since it is MB's own geometry at a Vds within 0.14 V of MB's.

Bias nodes at ss_cold, against the 0.15 V that a PMOS mirror needs:

======================  ========  ================
Node                    Voltage   Margin to vdd
======================  ========  ================
M1 and M4 gate          0.911 V   0.169 V
ib_rf, M2 and M3 gates  0.696 V   0.384 V
input node              0.224 V   (M2's Vds)
cascode node            0.224 V   (M3's Vds)
tails                   1.072 V   and 1.072 V
======================  ========  ================

Tail currents
~~~~~~~~~~~~~

The DC current into each tail, measured in its tank inductor, at every
corner. The first pair is the operating point of sim/core/core_op.sp. The
second pair is the mean over a 2 ns window of sim/core/core_margin.sp, with
the LO phases running and a -22 dBm tone at the port, where the class-AB
stage rectifies a little more on tail_p. All runs are on the schematic.

=========  ===========  ===========  ======  =================  =================  ======
Corner     tail_p (mA)  tail_n (mA)  Ratio   tail_p at -22 dBm  tail_n at -22 dBm  Ratio
=========  ===========  ===========  ======  =================  =================  ======
tt         0.962        0.962        1.000   0.929              0.916              0.987
ss_hot     0.943        0.943        1.000   0.911              0.897              0.985
ss_cold    0.926        0.926        1.000   0.899              0.882              0.981
ff_cold    0.986        0.986        1.000   0.957              0.948              0.990
=========  ===========  ===========  ======  =================  =================  ======

Saturation margins at -22 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Vds - Vdsat of M2 and M3 at the operating point and its minimum over the RF
cycle with a -22 dBm tone and the LO running (sim/core/core_margin.sp,
schematic, printed as margin_dc_m2_mv and margin_peak_m2_mv). M3's drain
moves against its gate, so its margin falls on the positive peak, while
M2's drain follows its gate.

=========  ==============  ==================  ==================
Corner     DC, M2 and M3   M2 at the peak      M3 at the peak
=========  ==============  ==================  ==================
tt         70.2 mV         56.5 mV             35.8 mV
ss_hot     56.0 mV         41.1 mV             21.4 mV
ss_cold    42.1 mV         30.6 mV             8.4 mV
ff_cold    80.1 mV         68.4 mV             46.6 mV
=========  ==============  ==================  ==================

LO splitter and buffers
-----------------------

Runs: sim/lo/losplit_op.sp for the splitter and sim/lo/lo_op.sp for the
buffers (LO source off, 100 uA into ib_lo).

=========================  ==========  =============================  =============================  ==========================
Device                     W/L (um)    tt                             ss_cold                        Region
=========================  ==========  =============================  =============================  ==========================
MB1 bias diode             10/0.5      100 uA, 0.441/0.441/0.186      100 uA, 0.506/0.506/0.154      saturation
MB2 mirror                 5/0.5       54 uA, 0.441/0.637/0.186       49 uA, 0.506/0.469/0.154       saturation
MB3 mirror                 5/0.5       52 uA, 0.441/0.519/0.186       46 uA, 0.506/0.330/0.154       saturation
MR pair replica            0.7/0.13    26 uA, 0.701/0.701/0.225       21 uA, 0.758/0.758/0.194       saturation
MRC balun replica          1/0.13      27 uA, 0.638/0.638/0.203       24 uA, 0.708/0.708/0.176       saturation
MCG common gate            8/0.13      289 uA, 0.630/0.876/0.208      247 uA, 0.701/0.779/0.183      saturation
MCS common source          10/0.13     389 uA, 0.638/0.773/0.214      336 uA, 0.708/0.678/0.190      saturation
M4, M5 pair                6/0.13      303 uA, 0.712/0.614/0.240      293 uA, 0.787/0.511/0.223      saturation
M6 tail                    60/0.5      605 uA, 0.441/0.176/0.196      585 uA, 0.506/0.138/0.164      edge of saturation
MN4, MN5 push-pull         12/0.25     403 uA, 0.564/0.564/0.227      316 uA, 0.605/0.605/0.181      saturation
MQ4, MQ5 push-pull         16/0.13     403 uA, 0.681/0.636/0.262      316 uA, 0.750/0.475/0.215      saturation
MP1 PMOS diode             16/0.5      54 uA, 0.563/0.563/0.203       49 uA, 0.611/0.611/0.168       saturation
MP2 PMOS mirror            8/0.5       26 uA, 0.563/0.312/0.203       21 uA, 0.611/0.155/0.168       edge of saturation at ss_cold
MP3 PMOS mirror            8/0.5       27 uA, 0.563/0.562/0.203       24 uA, 0.611/0.372/0.168       saturation
MPQ push-pull reference    2/0.13      52 uA, 0.681/0.681/0.263       46 uA, 0.750/0.750/0.221       saturation
Buffer MN1, MN2            3/0.13      98 uA, 0.636/0.636/0.208       57 uA, 0.666/0.666/0.160       saturation
Buffer MP1, MP2            4/0.13      98 uA, 0.681/0.564/0.261       57 uA, 0.716/0.414/0.193       saturation
Slicer MN3, MP3            4/0.13      102 uA at 0.604 V              9.9 uA at 0.535 V              near subthreshold at ss_cold
=========================  ==========  =============================  =============================  ==========================

The splitter draws 2.25 mA idle at tt. With the LO at 0 dBm it draws 2.41 mA
(sim/lo/losplit_path.sp, tt), and the pair switches its whole tail.

Bias nodes at ss_cold:

======================================  ================
Node                                    Margin to vdd
======================================  ================
bias_g (pair gates)                     0.155 V
gate_cg (MCG and MCS gates)             0.372 V
splitter PMOS bias                      0.611 V
push-pull PMOS bias                     0.750 V
ib_lo                                   0.574 V
buffer PMOS bias                        0.716 V
buffer NMOS self-bias (gate_n1)         0.414 V
======================================  ================

The drivers after the slicer sit at logic levels with the LO off.

Bias nodes at ss_cold:

======================================  ================
Node                                    Margin to vdd
======================================  ================
bias_g (pair gates)                     0.155 V
gate_cg (MCG and MCS gates)             0.372 V
splitter PMOS bias                      0.611 V
push-pull PMOS bias                     0.750 V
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
Pair, each of 9 per side   20/0.13     57.0 uA, 0.517/0.332/0.136     53.7 uA, 0.585/0.400/0.106     saturation
M3 tail                    80/1        1.027 mA, 0.514/0.628/0.248    0.967 mA, 0.556/0.439/0.204    saturation
M4 reference               4/1         50 uA, 0.514/0.514/0.248       50 uA, 0.556/0.556/0.204       saturation
M7, M8 bleed (PMOS)        120/0.5     241 uA, 0.517/0.215/0.177      225 uA, 0.575/0.215/0.147      saturation
M6 bleed reference (PMOS)  24/0.5      51.9 uA, 0.517/0.517/0.177     49.3 uA, 0.575/0.575/0.147     saturation
=========================  ==========  =============================  =============================  ==========================

At ss_cold ib_if sits at 0.556 V (0.524 V under vdd), the load drop is
0.215 V and the outputs sit at 0.865 V. The pair's drain-source voltage is
its gate-source voltage less the load drop, since its gates sit near vdd_rf,
so its margin to saturation is smallest with fast transistors, worst-case
rppd and 85 C: 76 mV at 1.32 V and 80 mV at 1.08 V. The bleeds keep 0.19 V
across them at the ff_hot_low crossing, where the load drop is smallest.

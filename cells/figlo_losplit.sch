v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-AB LO input stage and limiting pair} -1700 -600 0 0 0.4 0.4 {}
T {bias mirrors} -1560 -520 0 0 0.3 0.3 {}
T {class-AB input stage} -520 -520 0 0 0.3 0.3 {}
T {pair drive, low-pass into each gate} 0 -520 0 0 0.3 0.3 {}
T {limiting pair and split load} 640 -520 0 0 0.3 0.3 {}
N -1700 -440 -1380 -440 {lab=vdd}
N -1380 -440 -1220 -440 {lab=vdd}
N -1220 -440 -1020 -440 {lab=vdd}
N -1020 -440 -740 -440 {lab=vdd}
N -740 -440 -360 -440 {lab=vdd}
N -360 -440 -60 -440 {lab=vdd}
N -60 -440 600 -440 {lab=vdd}
N 600 -440 760 -440 {lab=vdd}
N 760 -440 1020 -440 {lab=vdd}
N 1020 -440 1140 -440 {lab=vdd}
N -1700 440 -1520 440 {lab=vss}
N -1520 440 -1380 440 {lab=vss}
N -1380 440 -1220 440 {lab=vss}
N -1220 440 -1020 440 {lab=vss}
N -1020 440 -940 440 {lab=vss}
N -940 440 -740 440 {lab=vss}
N -740 440 -360 440 {lab=vss}
N -360 440 -60 440 {lab=vss}
N -60 440 890 440 {lab=vss}
N -1640 60 -1520 60 {lab=ib_lo}
N -1520 60 -1520 140 {lab=ib_lo}
N -1520 140 -1520 170 {lab=ib_lo}
N -1460 140 -1520 140 {lab=ib_lo}
N -1460 200 -1460 140 {lab=ib_lo}
N -1480 200 -1460 200 {lab=ib_lo}
N -1460 200 -1420 200 {lab=ib_lo}
N -1520 230 -1520 440 {lab=vss}
N -1520 200 -1540 200 {lab=vss}
N -1540 200 -1540 230 {lab=vss}
N -1540 230 -1520 230 {lab=vss}
N -1380 230 -1380 440 {lab=vss}
N -1380 200 -1360 200 {lab=vss}
N -1360 200 -1360 230 {lab=vss}
N -1360 230 -1380 230 {lab=vss}
N -1380 -230 -1380 -440 {lab=vdd}
N -1380 -200 -1360 -200 {lab=vdd}
N -1360 -200 -1360 -230 {lab=vdd}
N -1360 -230 -1380 -230 {lab=vdd}
N -1380 -170 -1380 -140 {lab=bias_p}
N -1380 -140 -1380 170 {lab=bias_p}
N -1420 -200 -1440 -200 {lab=bias_p}
N -1440 -200 -1440 -140 {lab=bias_p}
N -1440 -140 -1380 -140 {lab=bias_p}
N -1380 -140 -1280 -140 {lab=bias_p}
N -1280 -140 -1280 -200 {lab=bias_p}
N -1280 -200 -1260 -200 {lab=bias_p}
N -1220 -230 -1220 -440 {lab=vdd}
N -1220 -200 -1200 -200 {lab=vdd}
N -1200 -200 -1200 -230 {lab=vdd}
N -1200 -230 -1220 -230 {lab=vdd}
N -1220 -170 -1220 0 {lab=bias_cs}
N -1220 0 -1220 140 {lab=bias_cs}
N -1220 140 -1220 170 {lab=bias_cs}
N -1220 0 -1180 0 {lab=bias_cs}
N -1260 200 -1280 200 {lab=bias_cs}
N -1280 200 -1280 140 {lab=bias_cs}
N -1280 140 -1220 140 {lab=bias_cs}
N -1220 230 -1220 440 {lab=vss}
N -1220 200 -1200 200 {lab=vss}
N -1200 200 -1200 230 {lab=vss}
N -1200 230 -1220 230 {lab=vss}
N -1020 -230 -1020 -440 {lab=vdd}
N -1020 -200 -1000 -200 {lab=vdd}
N -1000 -200 -1000 -230 {lab=vdd}
N -1000 -230 -1020 -230 {lab=vdd}
N -1060 -200 -1100 -200 {lab=bias_p}
N -1020 -170 -1020 0 {lab=gate_cg}
N -1020 0 -1020 30 {lab=gate_cg}
N -1060 60 -1080 60 {lab=gate_cg}
N -1080 60 -1080 0 {lab=gate_cg}
N -1080 0 -1020 0 {lab=gate_cg}
N -1020 0 -940 0 {lab=gate_cg}
N -940 0 -940 170 {lab=gate_cg}
N -1020 60 -1000 60 {lab=vss}
N -1000 60 -1000 100 {lab=vss}
N -1020 90 -1020 170 {lab=replica}
N -1020 230 -1020 440 {lab=vss}
N -940 230 -940 440 {lab=vss}
N -740 -230 -740 -440 {lab=vdd}
N -740 -200 -720 -200 {lab=vdd}
N -720 -200 -720 -230 {lab=vdd}
N -720 -230 -740 -230 {lab=vdd}
N -780 -200 -800 -200 {lab=bias_load}
N -800 -200 -800 -140 {lab=bias_load}
N -800 -140 -740 -140 {lab=bias_load}
N -740 -170 -740 -140 {lab=bias_load}
N -740 -140 -740 170 {lab=bias_load}
N -700 200 -660 200 {lab=ib_lo}
N -740 230 -740 440 {lab=vss}
N -740 200 -760 200 {lab=vss}
N -760 200 -760 230 {lab=vss}
N -760 230 -740 230 {lab=vss}
N -620 100 -510 100 {lab=lo_in}
N -450 100 -360 100 {lab=input}
N -360 -230 -360 -440 {lab=vdd}
N -360 -170 -360 -100 {lab=out1}
N -360 -100 -360 -30 {lab=out1}
N -360 30 -360 100 {lab=input}
N -360 100 -360 170 {lab=input}
N -360 0 -320 0 {lab=vss}
N -320 0 -320 50 {lab=vss}
N -400 0 -440 0 {lab=gate_cg}
N -360 230 -360 440 {lab=vss}
N -360 200 -380 200 {lab=vss}
N -380 200 -380 230 {lab=vss}
N -380 230 -360 230 {lab=vss}
N -360 100 -260 100 {lab=input}
N -260 160 -260 200 {lab=gate_cs}
N -320 200 -260 200 {lab=gate_cs}
N -260 200 -220 200 {lab=gate_cs}
N -220 200 -100 200 {lab=gate_cs}
N -220 240 -220 200 {lab=gate_cs}
N -220 300 -220 330 {lab=bias_cs}
N -60 230 -60 440 {lab=vss}
N -60 200 -40 200 {lab=vss}
N -40 200 -40 230 {lab=vss}
N -40 230 -60 230 {lab=vss}
N -60 -230 -60 -440 {lab=vdd}
N -60 -170 -60 100 {lab=out3}
N -60 100 -60 170 {lab=out3}
N -360 -100 10 -100 {lab=out1}
N -60 100 10 100 {lab=out3}
N 70 -100 150 -100 {lab=drive_n}
N 210 -100 280 -100 {lab=gate_n}
N 280 -100 360 -100 {lab=gate_n}
N 360 -100 720 -100 {lab=gate_n}
N 280 -130 280 -100 {lab=gate_n}
N 280 -190 280 -220 {lab=gate_cg}
N 360 -40 360 -20 {lab=vss}
N 70 100 150 100 {lab=drive_p}
N 210 100 280 100 {lab=gate_p}
N 280 100 360 100 {lab=gate_p}
N 360 100 680 100 {lab=gate_p}
N 280 100 280 130 {lab=gate_p}
N 280 190 280 220 {lab=gate_cg}
N 360 160 360 180 {lab=vss}
N 680 100 680 -40 {lab=gate_p}
N 680 -40 960 -40 {lab=gate_p}
N 960 -40 960 -100 {lab=gate_p}
N 960 -100 980 -100 {lab=gate_p}
N 760 -100 800 -100 {lab=vss}
N 800 -100 800 -70 {lab=vss}
N 1020 -100 1060 -100 {lab=vss}
N 1060 -100 1060 -70 {lab=vss}
N 760 -70 760 0 {lab=tail}
N 760 0 890 0 {lab=tail}
N 890 0 1020 0 {lab=tail}
N 1020 0 1020 -70 {lab=tail}
N 890 0 890 170 {lab=tail}
N 890 230 890 440 {lab=vss}
N 890 200 910 200 {lab=vss}
N 910 200 910 230 {lab=vss}
N 910 230 890 230 {lab=vss}
N 850 200 810 200 {lab=ib_lo}
N 760 -330 760 -440 {lab=vdd}
N 760 -300 740 -300 {lab=vdd}
N 740 -300 740 -330 {lab=vdd}
N 740 -330 760 -330 {lab=vdd}
N 1020 -330 1020 -440 {lab=vdd}
N 1020 -300 1040 -300 {lab=vdd}
N 1040 -300 1040 -330 {lab=vdd}
N 1040 -330 1020 -330 {lab=vdd}
N 800 -300 890 -300 {lab=bias_load}
N 890 -300 980 -300 {lab=bias_load}
N 890 -300 890 -360 {lab=bias_load}
N 600 -330 600 -440 {lab=vdd}
N 600 -270 600 -200 {lab=lo_p}
N 600 -200 760 -200 {lab=lo_p}
N 1140 -330 1140 -440 {lab=vdd}
N 1140 -270 1140 -200 {lab=lo_n}
N 1140 -200 1020 -200 {lab=lo_n}
N 760 -270 760 -200 {lab=lo_p}
N 760 -200 760 -160 {lab=lo_p}
N 760 -160 760 -130 {lab=lo_p}
N 1020 -270 1020 -200 {lab=lo_n}
N 1020 -200 1020 -130 {lab=lo_n}
N 1140 -200 1260 -200 {lab=lo_n}
N 760 -160 1260 -160 {lab=lo_p}
C {ipin.sym} -620 100 0 0 {name=p1 lab=lo_in}
C {opin.sym} 1260 -160 0 0 {name=p2 lab=lo_p}
C {opin.sym} 1260 -200 0 0 {name=p3 lab=lo_n}
C {ipin.sym} -1640 60 0 0 {name=p4 lab=ib_lo}
C {iopin.sym} -1700 -440 2 0 {name=p5 lab=vdd}
C {iopin.sym} -1700 440 2 0 {name=p6 lab=vss}
C {lab_wire.sym} -1380 60 2 0 {name=l1 lab=bias_p}
C {lab_pin.sym} -1100 -200 0 0 {name=l2 lab=bias_p}
C {lab_pin.sym} -1180 0 2 0 {name=l3 lab=bias_cs}
C {lab_wire.sym} -980 0 0 0 {name=l4 lab=gate_cg}
C {lab_pin.sym} -1000 100 2 0 {name=l5 lab=vss}
C {lab_wire.sym} -1020 130 2 0 {name=l6 lab=replica}
C {lab_wire.sym} -740 -70 2 0 {name=l7 lab=bias_load}
C {lab_pin.sym} -660 200 2 0 {name=l8 lab=ib_lo}
C {lab_wire.sym} -300 100 0 0 {name=l9 lab=input}
C {lab_pin.sym} -320 50 2 0 {name=l10 lab=vss}
C {lab_pin.sym} -440 0 0 0 {name=l11 lab=gate_cg}
C {lab_wire.sym} -130 200 0 0 {name=l12 lab=gate_cs}
C {lab_pin.sym} -220 330 0 0 {name=l13 lab=bias_cs}
C {lab_wire.sym} -100 -100 0 0 {name=l14 lab=out1}
C {lab_wire.sym} -10 100 0 0 {name=l15 lab=out3}
C {lab_wire.sym} 130 -100 0 0 {name=l16 lab=drive_n}
C {lab_wire.sym} 130 100 0 0 {name=l17 lab=drive_p}
C {lab_pin.sym} 280 -220 0 0 {name=l18 lab=gate_cg}
C {lab_pin.sym} 360 -20 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l20 lab=gate_cg}
C {lab_pin.sym} 360 180 0 0 {name=l21 lab=vss}
C {lab_wire.sym} 560 -100 0 0 {name=l22 lab=gate_n}
C {lab_wire.sym} 560 100 0 0 {name=l23 lab=gate_p}
C {lab_pin.sym} 800 -70 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 1060 -70 2 0 {name=l25 lab=vss}
C {lab_wire.sym} 830 0 2 0 {name=l26 lab=tail}
C {lab_pin.sym} 810 200 0 0 {name=l27 lab=ib_lo}
C {lab_pin.sym} 890 -360 0 0 {name=l28 lab=bias_load}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 200 0 1 {name=MB1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, 100 uA,
same L as the tail} -1680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 200 0 0 {name=MB2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {25 uA into the PMOS diode} -1440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -200 0 0 {name=MP1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode, wide for headroom} -1480 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -200 0 0 {name=MP2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the M2 replica} -1270 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -200 0 0 {name=MP3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the M1 replica, 2x
for Vds margin at ss_cold} -1080 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1240 200 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2 replica at 1/14} -1270 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 60 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1 replica, same density} -1160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1020 200 0 0 {name=RR1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.2 kohm, input node
0.28 V (lo_op, ss_cold)} -1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -940 200 0 0 {name=CG1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {AC ground of M1
and pair gates} -920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -480 100 3 0 {name=CIN model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
T {DC block, 4.5 pF} -560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 0 0 0 {name=M1 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common gate, 0.6 mA} -290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 200 0 1 {name=M2 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm1 + gm2 near 20 mS} -560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 0 {name=M3 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2, so out1
and out3 swing alike} -50 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 130 0 0 {name=CC2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {couples the input
to M2 and M3} -180 125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 270 2 1 {name=RB2 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate bias, 10 kohm} -200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -360 -200 0 0 {name=R1 w=2u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {190 ohm, M1 stays saturated} -340 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -60 -200 0 0 {name=R3 w=2u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {load of M3} -40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 100 3 0 {name=RS4 w=1u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {160 ohm, low-pass with
CF4 against 2 fLO} -20 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -100 3 0 {name=RS5 w=1u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {160 ohm} 20 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 100 3 0 {name=CP4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {pair coupling, 290 fF} 130 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 -100 3 0 {name=CP5 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {pair coupling} 150 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 130 0 0 {name=CF4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF, gate 2 fLO 0.34 of
fundamental (losplit_path, tt)} 380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -70 0 0 {name=CF5 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
T {122 fF, out1 carries more 2 fLO
than out3, evens the gates} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 160 2 1 {name=RB4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {pair bias from the
M1 gate, 21 kohm} 200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -160 0 0 {name=RB5 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {pair bias} 300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M4 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short and wide, tail 0.19 V
(losplit_op, ss_cold)} 1090 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=M5 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair} 830 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 200 0 0 {name=M6 l=0.5u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 2.6 mA, 26 x reference} 930 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 200 0 1 {name=MB3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA into
the load diode} -820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -200 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load reference,
same L as ML4} -800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=ML4 l=0.13u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.0 of the 1.4 mA per side
(losplit_op, tt)} 940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 1 {name=ML5 l=0.13u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load source} 690 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 -300 0 0 {name=RL4 w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.9 kohm, outputs at 0.85 V
idle (losplit_op, tt)} 1160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RL5 w=2u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.9 kohm} 530 -240 0 0 0.2 0.2 {}

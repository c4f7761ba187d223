v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Terminated LO input, balun, limiting pair and push-pull drive} -1900 -620 0 0 0.4 0.4 {}
T {bias mirrors and replicas} -1880 -520 0 0 0.3 0.3 {}
T {termination and common-gate, common-source balun} -780 -520 0 0 0.3 0.3 {}
T {limiting pair} 0 -520 0 0 0.3 0.3 {}
T {class-AB push-pull drive} 860 -520 0 0 0.3 0.3 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=lo_in}
C {opin.sym} 1800 -400 0 0 {name=p2 lab=lo_p}
C {opin.sym} 1800 -360 0 0 {name=p3 lab=lo_n}
C {ipin.sym} -1900 -400 0 0 {name=p4 lab=ib_lo}
C {iopin.sym} -1900 -440 2 0 {name=p5 lab=vdd}
C {iopin.sym} -1900 -360 2 0 {name=p6 lab=vss}
N -1900 -440 -1860 -440 {lab=vdd}
N -1900 -360 -1860 -360 {lab=vss}
N -1900 -400 -1860 -400 {lab=ib_lo}
C {lab_pin.sym} -1860 -440 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1860 -360 2 0 {name=l2 lab=vss}
C {lab_pin.sym} -1860 -400 2 0 {name=l3 lab=ib_lo}
N -900 -400 -860 -400 {lab=lo_in}
C {lab_pin.sym} -860 -400 2 0 {name=l4 lab=lo_in}
N 1800 -400 1760 -400 {lab=lo_p}
N 1800 -360 1760 -360 {lab=lo_n}
C {lab_pin.sym} 1760 -400 0 0 {name=l5 lab=lo_p}
C {lab_pin.sym} 1760 -360 0 0 {name=l6 lab=lo_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 300 0 0 {name=MB1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1780 270 -1780 240 {lab=ib_lo}
N -1820 300 -1860 300 {lab=ib_lo}
N -1780 330 -1780 360 {lab=vss}
N -1780 300 -1740 300 {lab=vss}
C {lab_pin.sym} -1780 240 3 0 {name=l7 lab=ib_lo}
C {lab_pin.sym} -1860 300 0 0 {name=l8 lab=ib_lo}
C {lab_pin.sym} -1780 360 1 0 {name=l9 lab=vss}
C {lab_pin.sym} -1740 300 2 0 {name=l10 lab=vss}
T {reference diode, 100 uA,
same L as the tail} -1880 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 300 0 0 {name=MB2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1580 270 -1580 240 {lab=bias_p}
N -1620 300 -1660 300 {lab=ib_lo}
N -1580 330 -1580 360 {lab=vss}
N -1580 300 -1540 300 {lab=vss}
C {lab_pin.sym} -1580 240 3 0 {name=l11 lab=bias_p}
C {lab_pin.sym} -1660 300 0 0 {name=l12 lab=ib_lo}
C {lab_pin.sym} -1580 360 1 0 {name=l13 lab=vss}
C {lab_pin.sym} -1540 300 2 0 {name=l14 lab=vss}
T {50 uA into the
PMOS diode} -1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 300 0 0 {name=MB3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 270 -1380 240 {lab=bias_q}
N -1420 300 -1460 300 {lab=ib_lo}
N -1380 330 -1380 360 {lab=vss}
N -1380 300 -1340 300 {lab=vss}
C {lab_pin.sym} -1380 240 3 0 {name=l15 lab=bias_q}
C {lab_pin.sym} -1460 300 0 0 {name=l16 lab=ib_lo}
C {lab_pin.sym} -1380 360 1 0 {name=l17 lab=vss}
C {lab_pin.sym} -1340 300 2 0 {name=l18 lab=vss}
T {50 uA into the
push-pull reference} -1460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -300 0 0 {name=MP1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1580 -330 -1580 -360 {lab=vdd}
N -1580 -270 -1580 -240 {lab=bias_p}
N -1620 -300 -1660 -300 {lab=bias_p}
N -1580 -300 -1540 -300 {lab=vdd}
C {lab_pin.sym} -1580 -360 3 0 {name=l19 lab=vdd}
C {lab_pin.sym} -1580 -240 1 0 {name=l20 lab=bias_p}
C {lab_pin.sym} -1660 -300 0 0 {name=l21 lab=bias_p}
C {lab_pin.sym} -1540 -300 2 0 {name=l22 lab=vdd}
T {PMOS diode, wide for headroom} -1680 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -300 0 0 {name=MP2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1380 -330 -1380 -360 {lab=vdd}
N -1380 -270 -1380 -240 {lab=bias_g}
N -1420 -300 -1460 -300 {lab=bias_p}
N -1380 -300 -1340 -300 {lab=vdd}
C {lab_pin.sym} -1380 -360 3 0 {name=l23 lab=vdd}
C {lab_pin.sym} -1380 -240 1 0 {name=l24 lab=bias_g}
C {lab_pin.sym} -1460 -300 0 0 {name=l25 lab=bias_p}
C {lab_pin.sym} -1340 -300 2 0 {name=l26 lab=vdd}
T {25 uA into the
pair replica} -1460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -300 0 0 {name=MP3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1180 -330 -1180 -360 {lab=vdd}
N -1180 -270 -1180 -240 {lab=gate_cg}
N -1220 -300 -1260 -300 {lab=bias_p}
N -1180 -300 -1140 -300 {lab=vdd}
C {lab_pin.sym} -1180 -360 3 0 {name=l27 lab=vdd}
C {lab_pin.sym} -1180 -240 1 0 {name=l28 lab=gate_cg}
C {lab_pin.sym} -1260 -300 0 0 {name=l29 lab=bias_p}
C {lab_pin.sym} -1140 -300 2 0 {name=l30 lab=vdd}
T {25 uA into the
balun replica} -1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=MPQ l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -980 -330 -980 -360 {lab=vdd}
N -980 -270 -980 -240 {lab=bias_q}
N -1020 -300 -1060 -300 {lab=bias_q}
N -980 -300 -940 -300 {lab=vdd}
C {lab_pin.sym} -980 -360 3 0 {name=l31 lab=vdd}
C {lab_pin.sym} -980 -240 1 0 {name=l32 lab=bias_q}
C {lab_pin.sym} -1060 -300 0 0 {name=l33 lab=bias_q}
C {lab_pin.sym} -940 -300 2 0 {name=l34 lab=vdd}
T {push-pull reference,
1/16 of MQ4 and MQ5} -1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 0 0 0 {name=MR l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 -30 -1380 -60 {lab=bias_g}
N -1420 0 -1460 0 {lab=bias_g}
N -1380 30 -1380 60 {lab=replica}
N -1380 0 -1340 0 {lab=vss}
C {lab_pin.sym} -1380 -60 3 0 {name=l35 lab=bias_g}
C {lab_pin.sym} -1460 0 0 0 {name=l36 lab=bias_g}
C {lab_pin.sym} -1380 60 1 0 {name=l37 lab=replica}
C {lab_pin.sym} -1340 0 2 0 {name=l38 lab=vss}
T {pair replica at the
pair's current density} -1480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1300 150 0 0 {name=RR w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
N -1300 120 -1300 90 {lab=replica}
N -1300 180 -1300 210 {lab=vss}
C {lab_pin.sym} -1300 90 3 0 {name=l39 lab=replica}
C {lab_pin.sym} -1300 210 1 0 {name=l40 lab=vss}
T {7.3 kohm, 0.2 V
of tail headroom} -1280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 0 0 0 {name=MRC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1130 -30 -1130 -60 {lab=gate_cg}
N -1170 0 -1210 0 {lab=gate_cg}
N -1130 30 -1130 60 {lab=vss}
N -1130 0 -1090 0 {lab=vss}
C {lab_pin.sym} -1130 -60 3 0 {name=l41 lab=gate_cg}
C {lab_pin.sym} -1210 0 0 0 {name=l42 lab=gate_cg}
C {lab_pin.sym} -1130 60 1 0 {name=l43 lab=vss}
C {lab_pin.sym} -1090 0 2 0 {name=l44 lab=vss}
T {balun replica,
1/8 of MCG} -1180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1100 150 0 0 {name=CG model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N -1100 120 -1100 90 {lab=bias_g}
N -1100 180 -1100 210 {lab=vss}
C {lab_pin.sym} -1100 90 3 0 {name=l45 lab=bias_g}
C {lab_pin.sym} -1100 210 1 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1000 150 0 0 {name=CGC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N -1000 120 -1000 90 {lab=gate_cg}
N -1000 180 -1000 210 {lab=vss}
C {lab_pin.sym} -1000 90 3 0 {name=l47 lab=gate_cg}
C {lab_pin.sym} -1000 210 1 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -900 150 0 0 {name=CQ model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N -900 120 -900 90 {lab=bias_q}
N -900 180 -900 210 {lab=vdd}
C {lab_pin.sym} -900 90 3 0 {name=l49 lab=bias_q}
C {lab_pin.sym} -900 210 1 0 {name=l50 lab=vdd}
T {AC grounds of
the bias nodes} -1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -150 0 0 {name=CIN model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
N -700 -180 -700 -210 {lab=lo_in}
N -700 -120 -700 -90 {lab=input}
C {lab_pin.sym} -700 -210 3 0 {name=l51 lab=lo_in}
C {lab_pin.sym} -700 -90 1 0 {name=l52 lab=input}
T {DC block, 4.5 pF} -780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -150 0 0 {name=RT1 w=8u l=0.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N -600 -180 -600 -210 {lab=input}
N -600 -120 -600 -90 {lab=tap}
C {lab_pin.sym} -600 -210 3 0 {name=l53 lab=input}
C {lab_pin.sym} -600 -90 1 0 {name=l54 lab=tap}
C {sg13g2_pr/rppd.sym} -500 -150 0 0 {name=RT2 w=8u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -500 -180 -500 -210 {lab=tap}
N -500 -120 -500 -90 {lab=vss}
C {lab_pin.sym} -500 -210 3 0 {name=l55 lab=tap}
C {lab_pin.sym} -500 -90 1 0 {name=l56 lab=vss}
T {35 and 25 ohm: the port's
termination, its tap feeds
the balun at 0.43 of the port} -620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MCG l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -480 70 -480 40 {lab=out1}
N -520 100 -560 100 {lab=gate_cg}
N -480 130 -480 160 {lab=tap}
N -480 100 -440 100 {lab=vss}
C {lab_pin.sym} -480 40 3 0 {name=l57 lab=out1}
C {lab_pin.sym} -560 100 0 0 {name=l58 lab=gate_cg}
C {lab_pin.sym} -480 160 1 0 {name=l59 lab=tap}
C {lab_pin.sym} -440 100 2 0 {name=l60 lab=vss}
T {common gate, 0.2 mA} -560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 300 0 0 {name=CC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
N -700 270 -700 240 {lab=tap}
N -700 330 -700 360 {lab=gate_cs}
C {lab_pin.sym} -700 240 3 0 {name=l61 lab=tap}
C {lab_pin.sym} -700 360 1 0 {name=l62 lab=gate_cs}
T {220 fF} -780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 300 0 0 {name=RB w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N -600 270 -600 240 {lab=gate_cg}
N -600 330 -600 360 {lab=gate_cs}
C {lab_pin.sym} -600 240 3 0 {name=l63 lab=gate_cg}
C {lab_pin.sym} -600 360 1 0 {name=l64 lab=gate_cs}
T {21 kohm} -620 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MCS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 270 -380 240 {lab=out3}
N -420 300 -460 300 {lab=gate_cs}
N -380 330 -380 360 {lab=vss}
N -380 300 -340 300 {lab=vss}
C {lab_pin.sym} -380 240 3 0 {name=l65 lab=out3}
C {lab_pin.sym} -460 300 0 0 {name=l66 lab=gate_cs}
C {lab_pin.sym} -380 360 1 0 {name=l67 lab=vss}
C {lab_pin.sym} -340 300 2 0 {name=l68 lab=vss}
T {common source, 1.25 x MCG
for the common gate's body gain} -460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -150 0 0 {name=R1 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 -180 -300 -210 {lab=vdd}
N -300 -120 -300 -90 {lab=out1}
C {lab_pin.sym} -300 -210 3 0 {name=l69 lab=vdd}
C {lab_pin.sym} -300 -90 1 0 {name=l70 lab=out1}
C {sg13g2_pr/rppd.sym} -200 -150 0 0 {name=R3 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -200 -180 -200 -210 {lab=vdd}
N -200 -120 -200 -90 {lab=out3}
C {lab_pin.sym} -200 -210 3 0 {name=l71 lab=vdd}
C {lab_pin.sym} -200 -90 1 0 {name=l72 lab=out3}
T {1.1 kohm loads,
equal on both sides} -320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 100 0 0 {name=CT model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
N -300 70 -300 40 {lab=out1}
N -300 130 -300 160 {lab=vss}
C {lab_pin.sym} -300 40 3 0 {name=l141 lab=out1}
C {lab_pin.sym} -300 160 1 0 {name=l142 lab=vss}
T {2.1 fF, the smallest plate, evens
the common gate's phase with
the common source's Miller path} -320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 0 -180 0 -210 {lab=out1}
N 0 -120 0 -90 {lab=g4}
C {lab_pin.sym} 0 -210 3 0 {name=l73 lab=out1}
C {lab_pin.sym} 0 -90 1 0 {name=l74 lab=g4}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 100 -180 100 -210 {lab=out3}
N 100 -120 100 -90 {lab=g5}
C {lab_pin.sym} 100 -210 3 0 {name=l75 lab=out3}
C {lab_pin.sym} 100 -90 1 0 {name=l76 lab=g5}
T {154 fF couplings} -20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 270 0 240 {lab=bias_g}
N 0 330 0 360 {lab=g4}
C {lab_pin.sym} 0 240 3 0 {name=l77 lab=bias_g}
C {lab_pin.sym} 0 360 1 0 {name=l78 lab=g4}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RB5 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 270 100 240 {lab=bias_g}
N 100 330 100 360 {lab=g5}
C {lab_pin.sym} 100 240 3 0 {name=l79 lab=bias_g}
C {lab_pin.sym} 100 360 1 0 {name=l80 lab=g5}
T {21 kohm gate bias} -20 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 270 70 270 40 {lab=b_n}
N 230 100 190 100 {lab=g4}
N 270 130 270 160 {lab=tail}
N 270 100 310 100 {lab=vss}
C {lab_pin.sym} 270 40 3 0 {name=l81 lab=b_n}
C {lab_pin.sym} 190 100 0 0 {name=l82 lab=g4}
C {lab_pin.sym} 270 160 1 0 {name=l83 lab=tail}
C {lab_pin.sym} 310 100 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 70 470 40 {lab=b_p}
N 430 100 390 100 {lab=g5}
N 470 130 470 160 {lab=tail}
N 470 100 510 100 {lab=vss}
C {lab_pin.sym} 470 40 3 0 {name=l85 lab=b_p}
C {lab_pin.sym} 390 100 0 0 {name=l86 lab=g5}
C {lab_pin.sym} 470 160 1 0 {name=l87 lab=tail}
C {lab_pin.sym} 510 100 2 0 {name=l88 lab=vss}
T {small pair, switches fully
at 0.3 V between the gates} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 350 0 0 {name=M6 l=0.5u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 370 320 370 290 {lab=tail}
N 330 350 290 350 {lab=ib_lo}
N 370 380 370 410 {lab=vss}
N 370 350 410 350 {lab=vss}
C {lab_pin.sym} 370 290 3 0 {name=l89 lab=tail}
C {lab_pin.sym} 290 350 0 0 {name=l90 lab=ib_lo}
C {lab_pin.sym} 370 410 1 0 {name=l91 lab=vss}
C {lab_pin.sym} 410 350 2 0 {name=l92 lab=vss}
T {tail 0.6 mA, 6 x reference} 290 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 50 0 0 {name=RL4 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 20 600 -10 {lab=vdd}
N 600 80 600 110 {lab=b_n}
C {lab_pin.sym} 600 -10 3 0 {name=l105 lab=vdd}
C {lab_pin.sym} 600 110 1 0 {name=l106 lab=b_n}
C {sg13g2_pr/rppd.sym} 700 50 0 0 {name=RL5 w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 700 20 700 -10 {lab=vdd}
N 700 80 700 110 {lab=b_p}
C {lab_pin.sym} 700 -10 3 0 {name=l107 lab=vdd}
C {lab_pin.sym} 700 110 1 0 {name=l108 lab=b_p}
T {1.4 kohm loads,
pair drains 0.78 V
(losplit_op, tt)} 580 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=CN4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 900 -180 900 -210 {lab=b_p}
N 900 -120 900 -90 {lab=gn_p}
C {lab_pin.sym} 900 -210 3 0 {name=l109 lab=b_p}
C {lab_pin.sym} 900 -90 1 0 {name=l110 lab=gn_p}
C {sg13g2_pr/cap_cmim.sym} 1000 -150 0 0 {name=CP4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1000 -180 1000 -210 {lab=b_p}
N 1000 -120 1000 -90 {lab=gp_p}
C {lab_pin.sym} 1000 -210 3 0 {name=l111 lab=b_p}
C {lab_pin.sym} 1000 -90 1 0 {name=l112 lab=gp_p}
T {154 fF, split gates} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RF4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 270 900 240 {lab=lo_n}
N 900 330 900 360 {lab=gn_p}
C {lab_pin.sym} 900 240 3 0 {name=l113 lab=lo_n}
C {lab_pin.sym} 900 360 1 0 {name=l114 lab=gn_p}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RP4 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 270 1000 240 {lab=bias_q}
N 1000 330 1000 360 {lab=gp_p}
C {lab_pin.sym} 1000 240 3 0 {name=l115 lab=bias_q}
C {lab_pin.sym} 1000 360 1 0 {name=l116 lab=gp_p}
T {21 kohm: NMOS self-biased
from its output, PMOS
from the reference} 880 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -200 0 0 {name=MQ4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1170 -230 1170 -260 {lab=vdd}
N 1170 -170 1170 -140 {lab=lo_n}
N 1130 -200 1090 -200 {lab=gp_p}
N 1170 -200 1210 -200 {lab=vdd}
C {lab_pin.sym} 1170 -260 3 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1170 -140 1 0 {name=l118 lab=lo_n}
C {lab_pin.sym} 1090 -200 0 0 {name=l119 lab=gp_p}
C {lab_pin.sym} 1210 -200 2 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 150 0 0 {name=MN4 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1170 120 1170 90 {lab=lo_n}
N 1130 150 1090 150 {lab=gn_p}
N 1170 180 1170 210 {lab=vss}
N 1170 150 1210 150 {lab=vss}
C {lab_pin.sym} 1170 90 3 0 {name=l121 lab=lo_n}
C {lab_pin.sym} 1090 150 0 0 {name=l122 lab=gn_p}
C {lab_pin.sym} 1170 210 1 0 {name=l123 lab=vss}
C {lab_pin.sym} 1210 150 2 0 {name=l124 lab=vss}
T {0.4 mA idle, 16 x reference} 1090 -300 0 0 0.2 0.2 {}
T {L = 0.25 um for a lower
threshold, output near
mid-supply (losplit_op)} 1090 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -150 0 0 {name=CN5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1350 -180 1350 -210 {lab=b_n}
N 1350 -120 1350 -90 {lab=gn_n}
C {lab_pin.sym} 1350 -210 3 0 {name=l125 lab=b_n}
C {lab_pin.sym} 1350 -90 1 0 {name=l126 lab=gn_n}
C {sg13g2_pr/cap_cmim.sym} 1450 -150 0 0 {name=CP5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1450 -180 1450 -210 {lab=b_n}
N 1450 -120 1450 -90 {lab=gp_n}
C {lab_pin.sym} 1450 -210 3 0 {name=l127 lab=b_n}
C {lab_pin.sym} 1450 -90 1 0 {name=l128 lab=gp_n}
T {as CN4 and CP4} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 300 0 0 {name=RF5 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1350 270 1350 240 {lab=lo_p}
N 1350 330 1350 360 {lab=gn_n}
C {lab_pin.sym} 1350 240 3 0 {name=l129 lab=lo_p}
C {lab_pin.sym} 1350 360 1 0 {name=l130 lab=gn_n}
C {sg13g2_pr/rppd.sym} 1450 300 0 0 {name=RP5 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1450 270 1450 240 {lab=bias_q}
N 1450 330 1450 360 {lab=gp_n}
C {lab_pin.sym} 1450 240 3 0 {name=l131 lab=bias_q}
C {lab_pin.sym} 1450 360 1 0 {name=l132 lab=gp_n}
T {as RF4 and RP4} 1330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MQ5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -230 1620 -260 {lab=vdd}
N 1620 -170 1620 -140 {lab=lo_p}
N 1580 -200 1540 -200 {lab=gp_n}
N 1620 -200 1660 -200 {lab=vdd}
C {lab_pin.sym} 1620 -260 3 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1620 -140 1 0 {name=l134 lab=lo_p}
C {lab_pin.sym} 1540 -200 0 0 {name=l135 lab=gp_n}
C {lab_pin.sym} 1660 -200 2 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MN5 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 120 1620 90 {lab=lo_p}
N 1580 150 1540 150 {lab=gn_n}
N 1620 180 1620 210 {lab=vss}
N 1620 150 1660 150 {lab=vss}
C {lab_pin.sym} 1620 90 3 0 {name=l137 lab=lo_p}
C {lab_pin.sym} 1540 150 0 0 {name=l138 lab=gn_n}
C {lab_pin.sym} 1620 210 1 0 {name=l139 lab=vss}
C {lab_pin.sym} 1660 150 2 0 {name=l140 lab=vss}
T {same as MQ4 and MN4} 1540 230 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Split-gate LO buffer with non-overlap gate driver} -720 -420 0 0 0.4 0.4 {}
T {PMOS gate bias} -700 -310 0 0 0.3 0.3 {}
T {split-gate gain stages} -260 -310 0 0 0.3 0.3 {}
T {self-biased slicer} 740 -310 0 0 0.3 0.3 {}
T {cross-coupled NAND driver} 1240 -310 0 0 0.3 0.3 {}
N -720 -240 -600 -240 {lab=vdd}
N -600 -240 20 -240 {lab=vdd}
N 20 -240 520 -240 {lab=vdd}
N 520 -240 1020 -240 {lab=vdd}
N 1020 -240 1320 -240 {lab=vdd}
N 1320 -240 1620 -240 {lab=vdd}
N -720 240 -600 240 {lab=vss}
N -600 240 20 240 {lab=vss}
N 20 240 520 240 {lab=vss}
N 520 240 1020 240 {lab=vss}
N 1020 240 1320 240 {lab=vss}
N 1320 240 1620 240 {lab=vss}
N -600 -130 -600 -240 {lab=vdd}
N -600 -100 -580 -100 {lab=vdd}
N -580 -100 -580 -130 {lab=vdd}
N -580 -130 -600 -130 {lab=vdd}
N -640 -100 -660 -100 {lab=bias_p}
N -660 -100 -660 -40 {lab=bias_p}
N -660 -40 -600 -40 {lab=bias_p}
N -600 -70 -600 -40 {lab=bias_p}
N -600 -40 -600 0 {lab=bias_p}
N -600 0 -600 30 {lab=bias_p}
N -600 0 -560 0 {lab=bias_p}
N -600 90 -600 240 {lab=vss}
N -440 0 -300 0 {lab=in}
N -300 0 -300 -100 {lab=in}
N -300 -100 -240 -100 {lab=in}
N -300 0 -300 100 {lab=in}
N -300 100 -240 100 {lab=in}
N -180 -100 -120 -100 {lab=gate_p1}
N -120 -100 -20 -100 {lab=gate_p1}
N -120 -160 -120 -190 {lab=bias_p}
N -180 100 -120 100 {lab=gate_n1}
N -120 100 -20 100 {lab=gate_n1}
N -120 80 -120 100 {lab=gate_n1}
N -120 20 -120 0 {lab=stage1}
N -120 0 20 0 {lab=stage1}
N 20 -70 20 0 {lab=stage1}
N 20 0 20 70 {lab=stage1}
N 20 -130 20 -240 {lab=vdd}
N 20 -100 40 -100 {lab=vdd}
N 40 -100 40 -130 {lab=vdd}
N 40 -130 20 -130 {lab=vdd}
N 20 130 20 240 {lab=vss}
N 20 100 40 100 {lab=vss}
N 40 100 40 130 {lab=vss}
N 40 130 20 130 {lab=vss}
N 20 0 200 0 {lab=stage1}
N 200 0 200 -100 {lab=stage1}
N 200 -100 260 -100 {lab=stage1}
N 200 0 200 100 {lab=stage1}
N 200 100 260 100 {lab=stage1}
N 320 -100 380 -100 {lab=gate_p2}
N 380 -100 480 -100 {lab=gate_p2}
N 380 -160 380 -190 {lab=bias_p}
N 320 100 380 100 {lab=gate_n2}
N 380 100 480 100 {lab=gate_n2}
N 380 80 380 100 {lab=gate_n2}
N 380 20 380 0 {lab=stage2}
N 380 0 520 0 {lab=stage2}
N 520 -70 520 0 {lab=stage2}
N 520 0 520 70 {lab=stage2}
N 520 -130 520 -240 {lab=vdd}
N 520 -100 540 -100 {lab=vdd}
N 540 -100 540 -130 {lab=vdd}
N 540 -130 520 -130 {lab=vdd}
N 520 130 520 240 {lab=vss}
N 520 100 540 100 {lab=vss}
N 540 100 540 130 {lab=vss}
N 540 130 520 130 {lab=vss}
N 520 0 740 0 {lab=stage2}
N 800 0 840 0 {lab=gate3}
N 840 0 900 0 {lab=gate3}
N 840 0 840 -100 {lab=gate3}
N 840 -100 980 -100 {lab=gate3}
N 840 0 840 100 {lab=gate3}
N 840 100 980 100 {lab=gate3}
N 960 0 1020 0 {lab=stage3}
N 1020 -70 1020 0 {lab=stage3}
N 1020 0 1020 70 {lab=stage3}
N 1020 -130 1020 -240 {lab=vdd}
N 1020 -100 1040 -100 {lab=vdd}
N 1040 -100 1040 -130 {lab=vdd}
N 1040 -130 1020 -130 {lab=vdd}
N 1020 130 1020 240 {lab=vss}
N 1020 100 1040 100 {lab=vss}
N 1040 100 1040 130 {lab=vss}
N 1040 130 1020 130 {lab=vss}
N 1020 0 1240 0 {lab=stage3}
N 1240 0 1240 -100 {lab=stage3}
N 1240 -100 1280 -100 {lab=stage3}
N 1240 0 1240 100 {lab=stage3}
N 1240 100 1280 100 {lab=stage3}
N 1320 -70 1320 0 {lab=sliced}
N 1320 0 1320 70 {lab=sliced}
N 1320 -130 1320 -240 {lab=vdd}
N 1320 -100 1340 -100 {lab=vdd}
N 1340 -100 1340 -130 {lab=vdd}
N 1340 -130 1320 -130 {lab=vdd}
N 1320 130 1320 240 {lab=vss}
N 1320 100 1340 100 {lab=vss}
N 1340 100 1340 130 {lab=vss}
N 1340 130 1320 130 {lab=vss}
N 1320 0 1540 0 {lab=sliced}
N 1540 0 1540 -100 {lab=sliced}
N 1540 -100 1580 -100 {lab=sliced}
N 1620 -70 1620 0 {lab=out}
N 1620 -130 1620 -240 {lab=vdd}
N 1620 -100 1640 -100 {lab=vdd}
N 1640 -100 1640 -130 {lab=vdd}
N 1640 -130 1620 -130 {lab=vdd}
N 1620 0 1620 30 {lab=out}
N 1620 0 1720 0 {lab=out}
N 1720 0 1780 0 {lab=out}
N 1720 -70 1720 0 {lab=out}
N 1620 -240 1720 -240 {lab=vdd}
N 1720 -130 1720 -240 {lab=vdd}
N 1720 -100 1740 -100 {lab=vdd}
N 1740 -100 1740 -130 {lab=vdd}
N 1740 -130 1720 -130 {lab=vdd}
N 1540 0 1540 150 {lab=sliced}
N 1540 150 1580 150 {lab=sliced}
N 1620 90 1620 120 {lab=stack}
N 1620 180 1620 240 {lab=vss}
N 1620 150 1640 150 {lab=vss}
N 1640 150 1640 180 {lab=vss}
N 1640 180 1620 180 {lab=vss}
N 1620 60 1640 60 {lab=vss}
C {ipin.sym} -440 0 0 0 {name=p1 lab=in}
C {opin.sym} 1780 0 0 0 {name=p2 lab=out}
C {iopin.sym} -720 -240 2 0 {name=p3 lab=vdd}
C {iopin.sym} -720 240 2 0 {name=p4 lab=vss}
C {lab_pin.sym} -560 0 2 0 {name=l1 lab=bias_p}
C {lab_pin.sym} -120 -190 0 0 {name=l2 lab=bias_p}
C {lab_pin.sym} 380 -190 0 0 {name=l3 lab=bias_p}
C {lab_wire.sym} -110 -100 2 0 {name=l4 lab=gate_p1}
C {lab_wire.sym} -110 100 2 0 {name=l5 lab=gate_n1}
C {lab_wire.sym} 130 0 0 0 {name=l6 lab=stage1}
C {lab_wire.sym} 390 -100 2 0 {name=l7 lab=gate_p2}
C {lab_wire.sym} 390 100 2 0 {name=l8 lab=gate_n2}
C {lab_wire.sym} 630 0 0 0 {name=l9 lab=stage2}
C {lab_wire.sym} 910 -100 0 0 {name=l10 lab=gate3}
C {lab_wire.sym} 1130 0 0 0 {name=l11 lab=stage3}
C {lab_wire.sym} 1430 0 0 0 {name=l12 lab=sliced}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -100 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, 1/8 of MP1} -570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 60 0 0 {name=RB w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10.5 kohm sets the mirror current} -570 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -210 100 3 0 {name=CN1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF, about 4x the gate} -290 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -210 -100 3 0 {name=CP1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF} -240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 50 0 0 {name=RF1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the output
to the NMOS gate} -290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 -130 0 0 {name=RP1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the PMOS bias} -100 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain 1.6 at ss_cold from 0.18 V} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {class-A current from the bias, 8x} 50 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 290 100 3 0 {name=CN2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF, about 4x the gate} 210 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 290 -100 3 0 {name=CP2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF} 260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 50 0 0 {name=RF2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the output
to the NMOS gate} 210 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -130 0 0 {name=RP2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the PMOS bias} 400 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rail to rail into the slicer at ss_cold} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {class-A current from the bias, 12x} 550 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 770 0 3 0 {name=CC3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {75 fF, twice the slicer gate} 750 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 0 1 0 {name=RF3 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm self-bias
at the trip point} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 3 into MN4 and MP4} 1050 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point near mid-rail} 1050 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 3.3 into the NAND} 1350 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same P/N as the slicer, a skewed
trip latches at ss_hot with vdd_lo low} 1350 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPA l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {48 um, rise near 45 ps
at ss_hot into 170 fF} 1460 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the gates high until the
partner rises past vdd - |Vtp|} 1760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MNP l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {partner on top, it arrives last;
32 um pair, fall under 40 ps at ss_hot} 1660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MNA l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same width as MNP} 1660 170 0 0 0.2 0.2 {}
C {ipin.sym} 1480 60 0 0 {name=p5 lab=partner}
C {lab_pin.sym} 1580 60 0 0 {name=l13 lab=partner}
C {lab_pin.sym} 1680 -100 0 0 {name=l14 lab=partner}
C {lab_pin.sym} 1640 60 2 0 {name=l15 lab=vss}
C {lab_wire.sym} 1620 105 0 0 {name=l16 lab=stack}

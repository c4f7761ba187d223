v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Split-gate LO buffer and gate driver} -720 -420 0 0 0.4 0.4 {}
T {PMOS gate bias} -700 -310 0 0 0.3 0.3 {}
T {split-gate gain stages} -260 -310 0 0 0.3 0.3 {}
T {self-biased slicer} 740 -310 0 0 0.3 0.3 {}
T {rail-to-rail drivers} 1240 -310 0 0 0.3 0.3 {}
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
N 1320 -70 1320 0 {lab=stage4}
N 1320 0 1320 70 {lab=stage4}
N 1320 -130 1320 -240 {lab=vdd}
N 1320 -100 1340 -100 {lab=vdd}
N 1340 -100 1340 -130 {lab=vdd}
N 1340 -130 1320 -130 {lab=vdd}
N 1320 130 1320 240 {lab=vss}
N 1320 100 1340 100 {lab=vss}
N 1340 100 1340 130 {lab=vss}
N 1340 130 1320 130 {lab=vss}
N 1320 0 1540 0 {lab=stage4}
N 1540 0 1540 -100 {lab=stage4}
N 1540 -100 1580 -100 {lab=stage4}
N 1540 0 1540 100 {lab=stage4}
N 1540 100 1580 100 {lab=stage4}
N 1620 -70 1620 0 {lab=out}
N 1620 0 1620 70 {lab=out}
N 1620 0 1780 0 {lab=out}
N 1620 -130 1620 -240 {lab=vdd}
N 1620 -100 1640 -100 {lab=vdd}
N 1640 -100 1640 -130 {lab=vdd}
N 1640 -130 1620 -130 {lab=vdd}
N 1620 130 1620 240 {lab=vss}
N 1620 100 1640 100 {lab=vss}
N 1640 100 1640 130 {lab=vss}
N 1640 130 1620 130 {lab=vss}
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
C {lab_wire.sym} 1430 0 0 0 {name=l12 lab=stage4}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -100 0 0 {name=MB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, 1/4 of each gain stage PMOS} -570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 60 0 0 {name=RB w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
T {21 kohm, 20 uA at ss_cold} -570 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -210 100 3 0 {name=CN1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF, 8x
the NMOS gate} -290 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -210 -100 3 0 {name=CP1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF} -240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 50 0 0 {name=RF1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the output
to the NMOS gate} -290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 -130 0 0 {name=RP1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the PMOS bias} -100 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output 0.67 V (lo_op, ss_cold)} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {class-A current from the bias, 4x} 50 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 290 100 3 0 {name=CN2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF, 8x
the NMOS gate} 210 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 290 -100 3 0 {name=CP2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF} 260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 50 0 0 {name=RF2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the output
to the NMOS gate} 210 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -130 0 0 {name=RP2 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm from the PMOS bias} 400 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output 0.67 V (lo_op, ss_cold)} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {class-A current from the bias, 4x} 550 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 770 0 3 0 {name=CC3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF} 750 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 0 1 0 {name=RF3 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
T {42 kohm self-bias
at the trip point} 850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same N/P ratio as the drivers} 1050 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point of the drivers} 1050 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 1.5, same P/N as the slicer} 1350 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 1.5} 1350 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN5 l=0.13u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 fF of quad gates and wire,
fall under 40 ps at ss_cold} 1650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP5 l=0.13u w=44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the gates high} 1650 -190 0 0 0.2 0.2 {}

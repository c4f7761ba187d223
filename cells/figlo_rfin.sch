v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-voltage class-AB micromixer input stage} -600 -520 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=rf_in}
C {opin.sym} -600 -360 0 0 {name=p2 lab=tail_p}
C {opin.sym} -600 -320 0 0 {name=p3 lab=tail_n}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=ib_rf}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=CB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -300 -270 0 0 {name=l2 lab=input}
T {DC block, 5.4 pF: 6 ohm at 5.25 GHz} -260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=tail_p}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=gate_cg}
C {lab_pin.sym} 20 -270 0 0 {name=l5 lab=input}
C {lab_pin.sym} 20 -300 0 0 {name=l6 lab=vss}
T {common gate, gm near 10 mS at 0.9 mA} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=input}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=gate_input}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {common source on the input, gm near 10 mS, Vdsat under 0.15 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=tail_n}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=gate_tail}
C {lab_pin.sym} 320 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vss}
T {narrower than M2: Vds near vdd raises its current} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 100 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 70 0 0 {name=l15 lab=input}
C {lab_pin.sym} -150 130 0 0 {name=l16 lab=gate_input}
T {0.6 pF, 8x the gate} -110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 100 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 70 0 0 {name=l17 lab=input}
C {lab_pin.sym} 150 130 0 0 {name=l18 lab=gate_tail}
T {0.6 pF, 8x the gate} 190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 300 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 270 0 0 {name=l19 lab=ib_rf}
C {lab_pin.sym} -150 330 0 0 {name=l20 lab=gate_input}
T {10 kohm, pole at 26 MHz} -110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 300 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 270 0 0 {name=l21 lab=ib_rf}
C {lab_pin.sym} 150 330 0 0 {name=l22 lab=gate_tail}
T {10 kohm, pole at 26 MHz} 190 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l23 lab=bias_cg}
C {lab_pin.sym} 300 -270 0 0 {name=l24 lab=gate_cg}
T {10 kohm into C1} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -300 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -330 0 0 {name=l25 lab=gate_cg}
C {lab_pin.sym} 450 -270 0 0 {name=l26 lab=vss}
T {0.94 pF AC ground for M1} 490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MB l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l27 lab=ib_rf}
C {lab_pin.sym} 580 100 0 0 {name=l28 lab=ib_rf}
C {lab_pin.sym} 620 130 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l30 lab=vss}
T {bias diode, M2 and M3 at 11x} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MC l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 780 100 0 0 {name=l32 lab=ib_rf}
C {lab_pin.sym} 820 130 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=vss}
T {copies ib_rf to the PMOS mirror} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l36 lab=mirror}
C {lab_pin.sym} 820 -270 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 820 -300 0 0 {name=l38 lab=vdd}
T {0.1 mA mirror, long channel} 840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MQ l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l40 lab=mirror}
C {lab_pin.sym} 1020 -270 0 0 {name=l41 lab=bias_cg}
C {lab_pin.sym} 1020 -300 0 0 {name=l42 lab=vdd}
T {0.2 V from vdd at ss_cold} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M1R l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l43 lab=bias_cg}
C {lab_pin.sym} 980 -100 0 0 {name=l44 lab=bias_cg}
C {lab_pin.sym} 1020 -70 0 0 {name=l45 lab=replica}
C {lab_pin.sym} 1020 -100 0 0 {name=l46 lab=vss}
T {replica of M1 at 1/10} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M2R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l47 lab=replica}
C {lab_pin.sym} 980 100 0 0 {name=l48 lab=bias_cg}
C {lab_pin.sym} 1020 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l50 lab=vss}
T {in triode: holds the replica source, so the input, near 0.2 V} 1040 140 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-voltage class-AB micromixer input stage} -1440 -600 0 0 0.4 0.4 {}
T {bias and replica} -1300 -520 0 0 0.3 0.3 {}
T {class-AB input} -620 -520 0 0 0.3 0.3 {}
N -1440 -440 -1160 -440 {lab=vdd}
N -1160 -440 -1000 -440 {lab=vdd}
N -1440 440 -1320 440 {lab=vss}
N -1320 440 -1160 440 {lab=vss}
N -1160 440 -1000 440 {lab=vss}
N -1000 440 -280 440 {lab=vss}
N -280 440 20 440 {lab=vss}
N -1320 330 -1320 440 {lab=vss}
N -1320 300 -1340 300 {lab=vss}
N -1340 300 -1340 330 {lab=vss}
N -1340 330 -1320 330 {lab=vss}
N -1280 300 -1240 300 {lab=ib_rf}
N -1240 300 -1200 300 {lab=ib_rf}
N -1240 300 -1240 240 {lab=ib_rf}
N -1240 240 -1320 240 {lab=ib_rf}
N -1320 270 -1320 240 {lab=ib_rf}
N -1440 160 -1320 160 {lab=ib_rf}
N -1320 160 -1320 240 {lab=ib_rf}
N -1160 330 -1160 440 {lab=vss}
N -1160 300 -1140 300 {lab=vss}
N -1140 300 -1140 330 {lab=vss}
N -1140 330 -1160 330 {lab=vss}
N -1160 -270 -1160 -240 {lab=mirror}
N -1160 -240 -1160 270 {lab=mirror}
N -1160 -330 -1160 -440 {lab=vdd}
N -1160 -300 -1140 -300 {lab=vdd}
N -1140 -300 -1140 -330 {lab=vdd}
N -1140 -330 -1160 -330 {lab=vdd}
N -1200 -300 -1220 -300 {lab=mirror}
N -1220 -300 -1220 -240 {lab=mirror}
N -1220 -240 -1160 -240 {lab=mirror}
N -1160 -240 -1060 -240 {lab=mirror}
N -1060 -240 -1060 -300 {lab=mirror}
N -1060 -300 -1040 -300 {lab=mirror}
N -1000 -330 -1000 -440 {lab=vdd}
N -1000 -300 -980 -300 {lab=vdd}
N -980 -300 -980 -330 {lab=vdd}
N -980 -330 -1000 -330 {lab=vdd}
N -1000 -270 -1000 -200 {lab=bias_cg}
N -1000 -200 -1000 -120 {lab=bias_cg}
N -1000 -120 -1000 -90 {lab=bias_cg}
N -1000 -200 -960 -200 {lab=bias_cg}
N -1040 -60 -1060 -60 {lab=bias_cg}
N -1060 -120 -1060 -60 {lab=bias_cg}
N -1060 -120 -1000 -120 {lab=bias_cg}
N -1060 -60 -1060 100 {lab=bias_cg}
N -1060 100 -1040 100 {lab=bias_cg}
N -1000 -60 -980 -60 {lab=vss}
N -980 -60 -980 -20 {lab=vss}
N -1000 -30 -1000 70 {lab=replica}
N -1000 130 -1000 170 {lab=middle}
N -1000 230 -1000 440 {lab=vss}
N -1060 100 -1060 200 {lab=bias_cg}
N -1060 200 -1040 200 {lab=bias_cg}
N -1000 200 -980 200 {lab=vss}
N -980 200 -980 230 {lab=vss}
N -980 230 -1000 230 {lab=vss}
N -1000 100 -980 100 {lab=vss}
N -980 100 -980 130 {lab=vss}
N -800 0 -690 0 {lab=rf_in}
N -630 0 -440 0 {lab=input}
N -440 0 -280 0 {lab=input}
N -440 0 -440 10 {lab=input}
N -440 70 -440 100 {lab=gate_input}
N -440 100 -320 100 {lab=gate_input}
N -530 100 -440 100 {lab=gate_input}
N -590 100 -620 100 {lab=ib_rf}
N -280 130 -280 440 {lab=vss}
N -280 100 -260 100 {lab=vss}
N -260 100 -260 130 {lab=vss}
N -260 130 -280 130 {lab=vss}
N -280 -190 -280 0 {lab=input}
N -280 0 -280 70 {lab=input}
N -280 0 -180 0 {lab=input}
N -280 -220 -260 -220 {lab=vss}
N -260 -220 -260 -180 {lab=vss}
N -280 -250 -280 -320 {lab=tail_p}
N -280 -320 300 -320 {lab=tail_p}
N -320 -220 -500 -220 {lab=gate_cg}
N -500 -220 -570 -220 {lab=gate_cg}
N -500 -160 -500 -140 {lab=vss}
N -630 -220 -660 -220 {lab=bias_cg}
N -120 0 -60 0 {lab=gate_tail}
N -60 0 -60 100 {lab=gate_tail}
N -60 100 -20 100 {lab=gate_tail}
N -60 100 -60 130 {lab=gate_tail}
N -60 190 -60 210 {lab=ib_rf}
N 20 130 20 440 {lab=vss}
N 20 100 40 100 {lab=vss}
N 40 100 40 130 {lab=vss}
N 40 130 20 130 {lab=vss}
N 20 -30 20 70 {lab=cascode}
N 20 -90 20 -120 {lab=tail_n}
N 20 -120 300 -120 {lab=tail_n}
N -20 -60 -60 -60 {lab=gate_cg}
N 20 -60 40 -60 {lab=vss}
C {ipin.sym} -800 0 0 0 {name=p1 lab=rf_in}
C {opin.sym} 300 -320 0 0 {name=p2 lab=tail_p}
C {opin.sym} 300 -120 0 0 {name=p3 lab=tail_n}
C {ipin.sym} -1440 160 0 0 {name=p4 lab=ib_rf}
C {iopin.sym} -1440 -440 2 0 {name=p5 lab=vdd}
C {iopin.sym} -1440 440 2 0 {name=p6 lab=vss}
C {lab_wire.sym} -1160 0 2 0 {name=l1 lab=mirror}
C {lab_pin.sym} -960 -200 2 0 {name=l2 lab=bias_cg}
C {lab_pin.sym} -980 -20 2 0 {name=l3 lab=vss}
C {lab_wire.sym} -1000 20 2 0 {name=l4 lab=replica}
C {lab_wire.sym} -1000 150 2 0 {name=l17 lab=middle}
C {lab_pin.sym} -980 130 2 0 {name=l18 lab=vss}
C {lab_wire.sym} -230 0 0 0 {name=l5 lab=input}
C {lab_wire.sym} -500 100 2 0 {name=l6 lab=gate_input}
C {lab_pin.sym} -620 100 0 0 {name=l7 lab=ib_rf}
C {lab_pin.sym} -260 -180 2 0 {name=l8 lab=vss}
C {lab_wire.sym} -360 -220 0 0 {name=l9 lab=gate_cg}
C {lab_pin.sym} -500 -140 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -660 -220 0 0 {name=l11 lab=bias_cg}
C {lab_wire.sym} -70 0 0 0 {name=l12 lab=gate_tail}
C {lab_pin.sym} -60 210 0 0 {name=l13 lab=ib_rf}
C {lab_pin.sym} -60 -60 0 0 {name=l14 lab=gate_cg}
C {lab_pin.sym} 40 -60 2 0 {name=l15 lab=vss}
C {lab_wire.sym} 20 20 0 0 {name=l16 lab=cascode}
C {sg13g2_pr/cap_cmim.sym} -660 0 3 0 {name=CB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {DC block, 5.4 pF, 6 ohm at 5.25 GHz} -780 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -220 0 0 {name=M1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common gate, gm near 10 mS at 0.9 mA} -200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common source on the input,
gm near 10 mS, Vdsat under 0.15 V} -230 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M2 at the same Vds,
so the tails carry equal current} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, same as M1 on gate_cg,
holds M3's drain at the input node} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -440 40 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, 8x the gate} -600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 0 3 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF, 8x the gate} -200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -560 100 3 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, pole at 26 MHz} -700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -60 160 2 1 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, pole at 26 MHz} -200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -220 3 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm into C1} -700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -190 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {0.94 pF AC ground for M1 and M4} -640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 300 0 1 {name=MB l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, M2 and M3 at 11x} -1420 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 300 0 0 {name=MC l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies ib_rf to the PMOS mirror} -1200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -300 0 0 {name=MP l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.1 mA diode, twice MQ, low Vsg
keeps MC's Vds near MB's} -1260 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1020 -300 0 0 {name=MQ l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L 120, Vdsat 0.11 V,
saturated with 0.17 V at ss_cold} -1040 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 -60 0 0 {name=M1R l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of M1 at 1/20} -950 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 100 0 0 {name=M2R l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1020 200 0 0 {name=M2S l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2R and M2S in series, in triode,
hold the replica source, so the input,
at 0.22 V at ss_cold; two 1 um devices
in place of one too narrow to draw} -960 240 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF amplifier} -1400 -460 0 0 0.4 0.4 {}
N -1400 -320 -1240 -320 {lab=vdd}
N -1240 -320 1280 -320 {lab=vdd}
N -1400 420 -200 420 {lab=vss}
N -200 420 0 420 {lab=vss}
N -1240 -160 -1240 -320 {lab=vdd}
N -1240 -100 -1240 -60 {lab=if_n}
N 1280 -160 1280 -320 {lab=vdd}
N 1280 -100 1280 -60 {lab=if_p}
N -1240 -60 -1100 -60 {lab=if_n}
N -1100 -60 -960 -60 {lab=if_n}
N -960 -60 -820 -60 {lab=if_n}
N -820 -60 -680 -60 {lab=if_n}
N -680 -60 -540 -60 {lab=if_n}
N -540 -60 -400 -60 {lab=if_n}
N -400 -60 -260 -60 {lab=if_n}
N -260 -60 -120 -60 {lab=if_n}
N -120 -60 -60 -60 {lab=if_n}
N -60 -60 -60 -200 {lab=if_n}
N -60 -200 1400 -200 {lab=if_n}
N -1240 60 -1100 60 {lab=source_p}
N -1100 60 -960 60 {lab=source_p}
N -960 60 -820 60 {lab=source_p}
N -820 60 -680 60 {lab=source_p}
N -680 60 -540 60 {lab=source_p}
N -540 60 -400 60 {lab=source_p}
N -400 60 -260 60 {lab=source_p}
N -260 60 -120 60 {lab=source_p}
N -120 60 -60 60 {lab=source_p}
N -60 60 -60 70 {lab=source_p}
N -1400 100 -1280 100 {lab=mix_p}
N -1280 100 -1140 100 {lab=mix_p}
N -1140 100 -1000 100 {lab=mix_p}
N -1000 100 -860 100 {lab=mix_p}
N -860 100 -720 100 {lab=mix_p}
N -720 100 -580 100 {lab=mix_p}
N -580 100 -440 100 {lab=mix_p}
N -440 100 -300 100 {lab=mix_p}
N -300 100 -160 100 {lab=mix_p}
N -1240 -30 -1240 -60 {lab=if_n}
N -1240 30 -1240 60 {lab=source_p}
N -1280 0 -1280 100 {lab=mix_p}
N -1240 0 -1220 0 {lab=vss}
N -1220 0 -1220 45 {lab=vss}
N -1100 -30 -1100 -60 {lab=if_n}
N -1100 30 -1100 60 {lab=source_p}
N -1140 0 -1140 100 {lab=mix_p}
N -1100 0 -1080 0 {lab=vss}
N -1080 0 -1080 45 {lab=vss}
N -960 -30 -960 -60 {lab=if_n}
N -960 30 -960 60 {lab=source_p}
N -1000 0 -1000 100 {lab=mix_p}
N -960 0 -940 0 {lab=vss}
N -940 0 -940 45 {lab=vss}
N -820 -30 -820 -60 {lab=if_n}
N -820 30 -820 60 {lab=source_p}
N -860 0 -860 100 {lab=mix_p}
N -820 0 -800 0 {lab=vss}
N -800 0 -800 45 {lab=vss}
N -680 -30 -680 -60 {lab=if_n}
N -680 30 -680 60 {lab=source_p}
N -720 0 -720 100 {lab=mix_p}
N -680 0 -660 0 {lab=vss}
N -660 0 -660 45 {lab=vss}
N -540 -30 -540 -60 {lab=if_n}
N -540 30 -540 60 {lab=source_p}
N -580 0 -580 100 {lab=mix_p}
N -540 0 -520 0 {lab=vss}
N -520 0 -520 45 {lab=vss}
N -400 -30 -400 -60 {lab=if_n}
N -400 30 -400 60 {lab=source_p}
N -440 0 -440 100 {lab=mix_p}
N -400 0 -380 0 {lab=vss}
N -380 0 -380 45 {lab=vss}
N -260 -30 -260 -60 {lab=if_n}
N -260 30 -260 60 {lab=source_p}
N -300 0 -300 100 {lab=mix_p}
N -260 0 -240 0 {lab=vss}
N -240 0 -240 45 {lab=vss}
N -120 -30 -120 -60 {lab=if_n}
N -120 30 -120 60 {lab=source_p}
N -160 0 -160 100 {lab=mix_p}
N -120 0 -100 0 {lab=vss}
N -100 0 -100 45 {lab=vss}
N 160 -60 300 -60 {lab=if_p}
N 300 -60 440 -60 {lab=if_p}
N 440 -60 580 -60 {lab=if_p}
N 580 -60 720 -60 {lab=if_p}
N 720 -60 860 -60 {lab=if_p}
N 860 -60 1000 -60 {lab=if_p}
N 1000 -60 1140 -60 {lab=if_p}
N 1140 -60 1280 -60 {lab=if_p}
N 1280 -60 1400 -60 {lab=if_p}
N 60 60 160 60 {lab=source_n}
N 160 60 300 60 {lab=source_n}
N 300 60 440 60 {lab=source_n}
N 440 60 580 60 {lab=source_n}
N 580 60 720 60 {lab=source_n}
N 720 60 860 60 {lab=source_n}
N 860 60 1000 60 {lab=source_n}
N 1000 60 1140 60 {lab=source_n}
N 1140 60 1280 60 {lab=source_n}
N 60 60 60 70 {lab=source_n}
N -1400 200 120 200 {lab=mix_n}
N 120 200 260 200 {lab=mix_n}
N 260 200 400 200 {lab=mix_n}
N 400 200 540 200 {lab=mix_n}
N 540 200 680 200 {lab=mix_n}
N 680 200 820 200 {lab=mix_n}
N 820 200 960 200 {lab=mix_n}
N 960 200 1100 200 {lab=mix_n}
N 1100 200 1240 200 {lab=mix_n}
N 160 -30 160 -60 {lab=if_p}
N 160 30 160 60 {lab=source_n}
N 120 0 120 200 {lab=mix_n}
N 160 0 180 0 {lab=vss}
N 180 0 180 45 {lab=vss}
N 300 -30 300 -60 {lab=if_p}
N 300 30 300 60 {lab=source_n}
N 260 0 260 200 {lab=mix_n}
N 300 0 320 0 {lab=vss}
N 320 0 320 45 {lab=vss}
N 440 -30 440 -60 {lab=if_p}
N 440 30 440 60 {lab=source_n}
N 400 0 400 200 {lab=mix_n}
N 440 0 460 0 {lab=vss}
N 460 0 460 45 {lab=vss}
N 580 -30 580 -60 {lab=if_p}
N 580 30 580 60 {lab=source_n}
N 540 0 540 200 {lab=mix_n}
N 580 0 600 0 {lab=vss}
N 600 0 600 45 {lab=vss}
N 720 -30 720 -60 {lab=if_p}
N 720 30 720 60 {lab=source_n}
N 680 0 680 200 {lab=mix_n}
N 720 0 740 0 {lab=vss}
N 740 0 740 45 {lab=vss}
N 860 -30 860 -60 {lab=if_p}
N 860 30 860 60 {lab=source_n}
N 820 0 820 200 {lab=mix_n}
N 860 0 880 0 {lab=vss}
N 880 0 880 45 {lab=vss}
N 1000 -30 1000 -60 {lab=if_p}
N 1000 30 1000 60 {lab=source_n}
N 960 0 960 200 {lab=mix_n}
N 1000 0 1020 0 {lab=vss}
N 1020 0 1020 45 {lab=vss}
N 1140 -30 1140 -60 {lab=if_p}
N 1140 30 1140 60 {lab=source_n}
N 1100 0 1100 200 {lab=mix_n}
N 1140 0 1160 0 {lab=vss}
N 1160 0 1160 45 {lab=vss}
N 1280 -30 1280 -60 {lab=if_p}
N 1280 30 1280 60 {lab=source_n}
N 1240 0 1240 200 {lab=mix_n}
N 1280 0 1300 0 {lab=vss}
N 1300 0 1300 45 {lab=vss}
N -60 130 0 130 {lab=tail}
N 0 130 60 130 {lab=tail}
N 0 130 0 310 {lab=tail}
N 0 370 0 420 {lab=vss}
N 0 340 20 340 {lab=vss}
N 20 340 20 370 {lab=vss}
N 20 370 0 370 {lab=vss}
N -200 370 -200 420 {lab=vss}
N -200 340 -220 340 {lab=vss}
N -220 340 -220 370 {lab=vss}
N -220 370 -200 370 {lab=vss}
N -160 340 -100 340 {lab=ib_if}
N -100 340 -40 340 {lab=ib_if}
N -100 340 -100 280 {lab=ib_if}
N -100 280 -200 280 {lab=ib_if}
N -200 310 -200 280 {lab=ib_if}
N -1400 280 -200 280 {lab=ib_if}
C {ipin.sym} -1400 100 0 0 {name=p1 lab=mix_p}
C {ipin.sym} -1400 200 0 0 {name=p2 lab=mix_n}
C {opin.sym} 1400 -60 0 0 {name=p3 lab=if_p}
C {opin.sym} 1400 -200 0 0 {name=p4 lab=if_n}
C {ipin.sym} -1400 280 0 0 {name=p5 lab=ib_if}
C {iopin.sym} -1400 -320 2 0 {name=p6 lab=vdd}
C {iopin.sym} -1400 420 2 0 {name=p7 lab=vss}
C {lab_wire.sym} -180 60 0 0 {name=l1 lab=source_p}
C {lab_wire.sym} 100 60 0 0 {name=l2 lab=source_n}
C {lab_wire.sym} 40 130 2 0 {name=l3 lab=tail}
C {lab_pin.sym} -1220 45 2 0 {name=l4 lab=vss}
C {lab_pin.sym} -1080 45 2 0 {name=l5 lab=vss}
C {lab_pin.sym} -940 45 2 0 {name=l6 lab=vss}
C {lab_pin.sym} -800 45 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -660 45 2 0 {name=l8 lab=vss}
C {lab_pin.sym} -520 45 2 0 {name=l9 lab=vss}
C {lab_pin.sym} -380 45 2 0 {name=l10 lab=vss}
C {lab_pin.sym} -240 45 2 0 {name=l11 lab=vss}
C {lab_pin.sym} -100 45 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 180 45 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 45 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 45 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 600 45 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 740 45 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 880 45 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 45 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 1160 45 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 1300 45 2 0 {name=l21 lab=vss}
C {sg13g2_pr/rppd.sym} -1240 -130 0 0 {name=R1 w=4e-6 l=6.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 -130 0 0 {name=R2 w=4e-6 l=6.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {460 ohm, 0.21 V drop from 0.5 mA less the 0.24 mA bleed plus the 5k load current (ifamp_op, tt).
4 x 6.8 um keeps load mismatch near 1 mV sigma at the output.} -1200 -420 0 0 0.2 0.2 {}
T {460 ohm, as R1} 1300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 0 0 0 {name=M1A l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=M2A l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 0 0 0 {name=M1B l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2B l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 0 0 0 {name=M1C l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2C l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 0 0 0 {name=M1D l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M2D l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=M1E l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2E l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 0 0 0 {name=M1F l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2F l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=M1G l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M2G l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 0 0 0 {name=M1H l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M2H l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 0 {name=M1I l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M2I l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, nine instances a side} -700 -150 0 0 0.3 0.3 {}
T {L 0.13 um has the highest Vt. The gates sit near vdd_rf, so Vds is Vgs
less the load drop: 0.24 V at ff, worst-case R, 85 C (ifamp_op).
180 um a side for gm/Id near 18. Nine separate instances because the model
draws one L error per instance, which dominates the pair offset at minimum L.} -1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -60 100 0 1 {name=R3 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 60 100 0 0 {name=R4 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration, 50 ohm, gm Rs near 0.5. The drain swing into triode,
not the pair, limits compression, so more costs gain only.} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 340 0 1 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA reference, 4 um fingers} -460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 340 0 0 {name=M3 l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 fingers of the reference for a 1.0 mA tail.
L 1 um for output resistance, 0.23 V over Vdsat (ifamp_op, ss_cold)} 80 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -120 0 0 {name=M7 l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=M8 l=0.5u w=120u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1100 -90 -1100 -60 {lab=if_n}
N -1100 -150 -1100 -170 {lab=vdd}
N -1100 -120 -1080 -120 {lab=vdd}
N -1140 -120 -1180 -120 {lab=pbias}
C {lab_pin.sym} -1100 -170 3 0 {name=l22 lab=vdd}
C {lab_pin.sym} -1080 -120 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} -1180 -120 0 0 {name=l24 lab=pbias}
N 1140 -90 1140 -60 {lab=if_p}
N 1140 -150 1140 -170 {lab=vdd}
N 1140 -120 1160 -120 {lab=vdd}
N 1100 -120 1060 -120 {lab=pbias}
C {lab_pin.sym} 1140 -170 3 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1160 -120 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1060 -120 0 0 {name=l27 lab=pbias}
T {bleed, 5 x the reference each: 0.24 mA of the pair's 0.5 mA bypasses
the load, so the drop falls by 0.10 V. 7.9 kohm out at tt, 17 x the load.} -1400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 370 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 290 0 0 {name=M6 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 400 1300 420 {lab=vss}
N 1300 370 1320 370 {lab=vss}
N 1320 370 1320 400 {lab=vss}
N 1320 400 1300 400 {lab=vss}
N 1260 370 1220 370 {lab=ib_if}
C {lab_pin.sym} 1300 420 3 1 {name=l28 lab=vss}
C {lab_pin.sym} 1220 370 0 0 {name=l29 lab=ib_if}
N 1300 320 1300 340 {lab=pbias}
N 1260 290 1240 290 {lab=pbias}
N 1240 290 1240 320 {lab=pbias}
N 1240 320 1300 320 {lab=pbias}
N 1240 290 1200 290 {lab=pbias}
C {lab_pin.sym} 1200 290 0 0 {name=l30 lab=pbias}
N 1300 260 1300 240 {lab=vdd}
N 1300 290 1320 290 {lab=vdd}
N 1320 290 1320 260 {lab=vdd}
N 1320 260 1300 260 {lab=vdd}
C {lab_pin.sym} 1300 240 3 0 {name=l31 lab=vdd}
T {PMOS reference for the bleed, 50 uA} 1000 440 0 0 0.2 0.2 {}

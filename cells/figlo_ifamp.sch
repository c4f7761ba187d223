v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF amplifier} -460 -460 0 0 0.5 0.5 {}
C {ipin.sym} -440 -340 0 0 {name=p1 lab=mix_p}
C {ipin.sym} -440 -300 0 0 {name=p2 lab=mix_n}
C {opin.sym} -440 -260 0 0 {name=p3 lab=if_p}
C {opin.sym} -440 -220 0 0 {name=p4 lab=if_n}
C {ipin.sym} -440 -180 0 0 {name=p5 lab=ib_if}
C {iopin.sym} -440 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -440 -100 0 0 {name=p7 lab=vss}
T {loads} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R1 w=4e-6 l=6.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=if_n}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=R2 w=4e-6 l=6.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l4 lab=if_p}
T {460 ohm: 0.32 V drop from 0.5 mA plus the 5k load current (ifamp_op, tt);
4 x 6.8 um keeps load mismatch near 1 mV sigma at the output} 200 -230 0 0 0.2 0.2 {}
T {input pair, nine instances a side} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=mix_p}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=if_n}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=source_p}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2A l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l9 lab=mix_n}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=if_p}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=source_n}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1B l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l13 lab=mix_p}
C {lab_pin.sym} 120 -30 0 0 {name=l14 lab=if_n}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=source_p}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M2B l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l17 lab=mix_n}
C {lab_pin.sym} 120 130 0 0 {name=l18 lab=if_p}
C {lab_pin.sym} 120 190 0 0 {name=l19 lab=source_n}
C {lab_pin.sym} 120 160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1C l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=mix_p}
C {lab_pin.sym} 220 -30 0 0 {name=l22 lab=if_n}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=source_p}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M2C l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l25 lab=mix_n}
C {lab_pin.sym} 220 130 0 0 {name=l26 lab=if_p}
C {lab_pin.sym} 220 190 0 0 {name=l27 lab=source_n}
C {lab_pin.sym} 220 160 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1D l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=mix_p}
C {lab_pin.sym} 320 -30 0 0 {name=l30 lab=if_n}
C {lab_pin.sym} 320 30 0 0 {name=l31 lab=source_p}
C {lab_pin.sym} 320 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M2D l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 160 0 0 {name=l33 lab=mix_n}
C {lab_pin.sym} 320 130 0 0 {name=l34 lab=if_p}
C {lab_pin.sym} 320 190 0 0 {name=l35 lab=source_n}
C {lab_pin.sym} 320 160 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1E l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l37 lab=mix_p}
C {lab_pin.sym} 420 -30 0 0 {name=l38 lab=if_n}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=source_p}
C {lab_pin.sym} 420 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M2E l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l41 lab=mix_n}
C {lab_pin.sym} 420 130 0 0 {name=l42 lab=if_p}
C {lab_pin.sym} 420 190 0 0 {name=l43 lab=source_n}
C {lab_pin.sym} 420 160 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1F l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l45 lab=mix_p}
C {lab_pin.sym} 520 -30 0 0 {name=l46 lab=if_n}
C {lab_pin.sym} 520 30 0 0 {name=l47 lab=source_p}
C {lab_pin.sym} 520 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=M2F l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l49 lab=mix_n}
C {lab_pin.sym} 520 130 0 0 {name=l50 lab=if_p}
C {lab_pin.sym} 520 190 0 0 {name=l51 lab=source_n}
C {lab_pin.sym} 520 160 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1G l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l53 lab=mix_p}
C {lab_pin.sym} 620 -30 0 0 {name=l54 lab=if_n}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=source_p}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M2G l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l57 lab=mix_n}
C {lab_pin.sym} 620 130 0 0 {name=l58 lab=if_p}
C {lab_pin.sym} 620 190 0 0 {name=l59 lab=source_n}
C {lab_pin.sym} 620 160 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M1H l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l61 lab=mix_p}
C {lab_pin.sym} 720 -30 0 0 {name=l62 lab=if_n}
C {lab_pin.sym} 720 30 0 0 {name=l63 lab=source_p}
C {lab_pin.sym} 720 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M2H l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l65 lab=mix_n}
C {lab_pin.sym} 720 130 0 0 {name=l66 lab=if_p}
C {lab_pin.sym} 720 190 0 0 {name=l67 lab=source_n}
C {lab_pin.sym} 720 160 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1I l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l69 lab=mix_p}
C {lab_pin.sym} 820 -30 0 0 {name=l70 lab=if_n}
C {lab_pin.sym} 820 30 0 0 {name=l71 lab=source_p}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M2I l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l73 lab=mix_n}
C {lab_pin.sym} 820 130 0 0 {name=l74 lab=if_p}
C {lab_pin.sym} 820 190 0 0 {name=l75 lab=source_n}
C {lab_pin.sym} 820 160 0 0 {name=l76 lab=vss}
T {L 0.13 um has the highest Vt, so Vgs of 0.53 V leaves the drain 0.10 V
above Vdsat with the gate 30 mV under vdd (ifamp_op, tt);
180 um a side for gm/Id near 18. Nine separate instances because the model
draws one L error per instance, which dominates the pair offset at minimum L} 0 230 0 0 0.2 0.2 {}
T {degeneration} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 420 0 0 {name=R3 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 390 0 0 {name=l77 lab=source_p}
C {lab_pin.sym} 20 450 0 0 {name=l78 lab=tail}
C {sg13g2_pr/rppd.sym} 120 420 0 0 {name=R4 w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 390 0 0 {name=l79 lab=source_n}
C {lab_pin.sym} 120 450 0 0 {name=l80 lab=tail}
T {50 ohm, gm Rs near 0.5: the drain swing into triode,
not the pair, limits compression, so more costs gain only} 200 400 0 0 0.2 0.2 {}
T {tail mirror} -440 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 600 0 0 {name=l81 lab=ib_if}
C {lab_pin.sym} -380 570 0 0 {name=l82 lab=ib_if}
C {lab_pin.sym} -380 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -380 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l85 lab=ib_if}
C {lab_pin.sym} 20 570 0 0 {name=l86 lab=tail}
C {lab_pin.sym} 20 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l88 lab=vss}
T {50 uA reference, 4 um fingers} -560 660 0 0 0.2 0.2 {}
T {20 fingers of the reference for a 1.0 mA tail;
L 1 um for output resistance, 0.23 V over Vdsat (ifamp_op, ss_cold)} 60 650 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded sub-harmonic switching quad} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=tail_p}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=tail_n}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=lo0}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=lo90}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=lo180}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=lo270}
C {opin.sym} -600 -160 0 0 {name=p7 lab=mix_p}
C {opin.sym} -600 -120 0 0 {name=p8 lab=mix_n}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MU1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=tail_p}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=lo0}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=mid_p1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ML1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=mid_p1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=lo90}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=mix_p}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {lower switch} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MU2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l9 lab=tail_p}
C {lab_pin.sym} 230 -200 0 0 {name=l10 lab=lo180}
C {lab_pin.sym} 270 -170 0 0 {name=l11 lab=mid_p2}
C {lab_pin.sym} 270 -200 0 0 {name=l12 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=ML2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l13 lab=mid_p2}
C {lab_pin.sym} 230 0 0 0 {name=l14 lab=lo270}
C {lab_pin.sym} 270 30 0 0 {name=l15 lab=mix_p}
C {lab_pin.sym} 270 0 0 0 {name=l16 lab=vdd}
T {lower switch} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MU3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l17 lab=tail_p}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=lo90}
C {lab_pin.sym} 520 -170 0 0 {name=l19 lab=mid_p3}
C {lab_pin.sym} 520 -200 0 0 {name=l20 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=ML3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=mid_p3}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=lo180}
C {lab_pin.sym} 520 30 0 0 {name=l23 lab=mix_n}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=vdd}
T {lower switch} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=MU4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l25 lab=tail_p}
C {lab_pin.sym} 730 -200 0 0 {name=l26 lab=lo270}
C {lab_pin.sym} 770 -170 0 0 {name=l27 lab=mid_p4}
C {lab_pin.sym} 770 -200 0 0 {name=l28 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=ML4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l29 lab=mid_p4}
C {lab_pin.sym} 730 0 0 0 {name=l30 lab=lo0}
C {lab_pin.sym} 770 30 0 0 {name=l31 lab=mix_n}
C {lab_pin.sym} 770 0 0 0 {name=l32 lab=vdd}
T {lower switch} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MU5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l33 lab=tail_n}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=lo0}
C {lab_pin.sym} 1020 -170 0 0 {name=l35 lab=mid_n1}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 1040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=ML5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=mid_n1}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=lo90}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=mix_n}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=vdd}
T {lower switch} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=MU6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 0 {name=l41 lab=tail_n}
C {lab_pin.sym} 1230 -200 0 0 {name=l42 lab=lo180}
C {lab_pin.sym} 1270 -170 0 0 {name=l43 lab=mid_n2}
C {lab_pin.sym} 1270 -200 0 0 {name=l44 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 1290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=ML6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l45 lab=mid_n2}
C {lab_pin.sym} 1230 0 0 0 {name=l46 lab=lo270}
C {lab_pin.sym} 1270 30 0 0 {name=l47 lab=mix_n}
C {lab_pin.sym} 1270 0 0 0 {name=l48 lab=vdd}
T {lower switch} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MU7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l49 lab=tail_n}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 lab=lo90}
C {lab_pin.sym} 1520 -170 0 0 {name=l51 lab=mid_n3}
C {lab_pin.sym} 1520 -200 0 0 {name=l52 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 1540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=ML7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 lab=mid_n3}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=lo180}
C {lab_pin.sym} 1520 30 0 0 {name=l55 lab=mix_p}
C {lab_pin.sym} 1520 0 0 0 {name=l56 lab=vdd}
T {lower switch} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -200 0 0 {name=MU8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -230 0 0 {name=l57 lab=tail_n}
C {lab_pin.sym} 1730 -200 0 0 {name=l58 lab=lo270}
C {lab_pin.sym} 1770 -170 0 0 {name=l59 lab=mid_n4}
C {lab_pin.sym} 1770 -200 0 0 {name=l60 lab=vdd}
T {upper switch, Ron 100 ohm (core_op, tt)} 1790 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=ML8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l61 lab=mid_n4}
C {lab_pin.sym} 1730 0 0 0 {name=l62 lab=lo0}
C {lab_pin.sym} 1770 30 0 0 {name=l63 lab=mix_p}
C {lab_pin.sym} 1770 0 0 0 {name=l64 lab=vdd}
T {lower switch} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CMP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l65 lab=mix_p}
C {lab_pin.sym} 0 330 0 0 {name=l66 lab=vss}
T {0.34 pF: 45 ohm at 10.4 GHz, 9 kohm at 50 MHz} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 300 0 0 {name=CMN model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 270 0 0 {name=l67 lab=mix_n}
C {lab_pin.sym} 250 330 0 0 {name=l68 lab=vss}
T {0.34 pF} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CTP model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l69 lab=tail_p}
C {lab_pin.sym} 500 330 0 0 {name=l70 lab=vss}
T {trim to vss, 6 fF} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 300 0 0 {name=CTN model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l71 lab=tail_n}
C {lab_pin.sym} 750 330 0 0 {name=l72 lab=vss}
T {trim to vss, 6 fF} 790 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CB model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l73 lab=tail_p}
C {lab_pin.sym} 1000 330 0 0 {name=l74 lab=tail_n}
T {46 fF between the tails lifts the common-mode resonance to 6.6 GHz (tank_ac, tt)} 1040 340 0 0 0.2 0.2 {}

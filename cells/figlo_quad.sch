v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded sub-harmonic switching quad} -400 -620 0 0 0.4 0.4 {}
T {tail_p paths} 0 -300 0 0 0.3 0.3 {}
T {tail_n paths} 1200 -300 0 0 0.3 0.3 {}
T {tank} 820 -540 0 0 0.3 0.3 {}
T {upper switches, 10 um to halve the
LO load of 20 um; Ron 204 ohm each
(core_op, tt)} -300 -170 0 0 0.2 0.2 {}
T {lower switches,
same size} -300 10 0 0 0.2 0.2 {}
N -400 -220 20 -220 {lab=tail_p}
N 20 -220 200 -220 {lab=tail_p}
N 200 -220 380 -220 {lab=tail_p}
N 380 -220 560 -220 {lab=tail_p}
N 560 -220 640 -220 {lab=tail_p}
N 640 -220 760 -220 {lab=tail_p}
N 760 -220 840 -220 {lab=tail_p}
N 760 -220 760 -340 {lab=tail_p}
N 760 -340 840 -340 {lab=tail_p}
N 900 -340 980 -340 {lab=tail_n}
N 980 -340 980 -220 {lab=tail_n}
N 900 -220 980 -220 {lab=tail_n}
N 980 -220 1100 -220 {lab=tail_n}
N 1100 -220 1220 -220 {lab=tail_n}
N 1220 -220 1400 -220 {lab=tail_n}
N 1400 -220 1580 -220 {lab=tail_n}
N 1580 -220 1760 -220 {lab=tail_n}
N -400 -460 980 -460 {lab=tail_n}
N 980 -460 980 -340 {lab=tail_n}
N 640 -160 640 -140 {lab=vss}
N 1100 -160 1100 -140 {lab=vss}
N 380 170 560 170 {lab=mix_n}
N 560 170 900 170 {lab=mix_n}
N 900 170 1220 170 {lab=mix_n}
N 1220 170 1400 170 {lab=mix_n}
N 1400 170 1900 170 {lab=mix_n}
N 900 230 900 250 {lab=vss}
N 20 320 200 320 {lab=mix_p}
N 200 320 900 320 {lab=mix_p}
N 900 320 1580 320 {lab=mix_p}
N 1580 320 1760 320 {lab=mix_p}
N 1760 320 1900 320 {lab=mix_p}
N 900 380 900 440 {lab=vss}
N -400 440 900 440 {lab=vss}
N 20 -130 20 -220 {lab=tail_p}
N 20 -70 20 30 {lab=mid_p1}
N 20 90 20 320 {lab=mix_p}
N -20 -100 -40 -100 {lab=lo0}
N -20 60 -40 60 {lab=lo90}
N 20 -100 40 -100 {lab=vdd}
N 40 -100 40 -55 {lab=vdd}
N 20 60 40 60 {lab=vdd}
N 40 60 40 105 {lab=vdd}
N 200 -130 200 -220 {lab=tail_p}
N 200 -70 200 30 {lab=mid_p2}
N 200 90 200 320 {lab=mix_p}
N 160 -100 140 -100 {lab=lo180}
N 160 60 140 60 {lab=lo270}
N 200 -100 220 -100 {lab=vdd}
N 220 -100 220 -55 {lab=vdd}
N 200 60 220 60 {lab=vdd}
N 220 60 220 105 {lab=vdd}
N 380 -130 380 -220 {lab=tail_p}
N 380 -70 380 30 {lab=mid_p3}
N 380 90 380 170 {lab=mix_n}
N 340 -100 320 -100 {lab=lo90}
N 340 60 320 60 {lab=lo180}
N 380 -100 400 -100 {lab=vdd}
N 400 -100 400 -55 {lab=vdd}
N 380 60 400 60 {lab=vdd}
N 400 60 400 105 {lab=vdd}
N 560 -130 560 -220 {lab=tail_p}
N 560 -70 560 30 {lab=mid_p4}
N 560 90 560 170 {lab=mix_n}
N 520 -100 500 -100 {lab=lo270}
N 520 60 500 60 {lab=lo0}
N 560 -100 580 -100 {lab=vdd}
N 580 -100 580 -55 {lab=vdd}
N 560 60 580 60 {lab=vdd}
N 580 60 580 105 {lab=vdd}
N 1220 -130 1220 -220 {lab=tail_n}
N 1220 -70 1220 30 {lab=mid_n1}
N 1220 90 1220 170 {lab=mix_n}
N 1180 -100 1160 -100 {lab=lo0}
N 1180 60 1160 60 {lab=lo90}
N 1220 -100 1240 -100 {lab=vdd}
N 1240 -100 1240 -55 {lab=vdd}
N 1220 60 1240 60 {lab=vdd}
N 1240 60 1240 105 {lab=vdd}
N 1400 -130 1400 -220 {lab=tail_n}
N 1400 -70 1400 30 {lab=mid_n2}
N 1400 90 1400 170 {lab=mix_n}
N 1360 -100 1340 -100 {lab=lo180}
N 1360 60 1340 60 {lab=lo270}
N 1400 -100 1420 -100 {lab=vdd}
N 1420 -100 1420 -55 {lab=vdd}
N 1400 60 1420 60 {lab=vdd}
N 1420 60 1420 105 {lab=vdd}
N 1580 -130 1580 -220 {lab=tail_n}
N 1580 -70 1580 30 {lab=mid_n3}
N 1580 90 1580 320 {lab=mix_p}
N 1540 -100 1520 -100 {lab=lo90}
N 1540 60 1520 60 {lab=lo180}
N 1580 -100 1600 -100 {lab=vdd}
N 1600 -100 1600 -55 {lab=vdd}
N 1580 60 1600 60 {lab=vdd}
N 1600 60 1600 105 {lab=vdd}
N 1760 -130 1760 -220 {lab=tail_n}
N 1760 -70 1760 30 {lab=mid_n4}
N 1760 90 1760 320 {lab=mix_p}
N 1720 -100 1700 -100 {lab=lo270}
N 1720 60 1700 60 {lab=lo0}
N 1760 -100 1780 -100 {lab=vdd}
N 1780 -100 1780 -55 {lab=vdd}
N 1760 60 1780 60 {lab=vdd}
N 1780 60 1780 105 {lab=vdd}
C {iopin.sym} -400 -220 2 0 {name=p1 lab=tail_p}
C {iopin.sym} -400 -460 2 0 {name=p2 lab=tail_n}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=lo0}
C {ipin.sym} -400 -20 0 0 {name=p4 lab=lo90}
C {ipin.sym} -400 20 0 0 {name=p5 lab=lo180}
C {ipin.sym} -400 60 0 0 {name=p6 lab=lo270}
C {opin.sym} 1900 320 0 0 {name=p7 lab=mix_p}
C {opin.sym} 1900 170 0 0 {name=p8 lab=mix_n}
C {iopin.sym} -400 -340 2 0 {name=p9 lab=vdd}
C {iopin.sym} -400 440 2 0 {name=p10 lab=vss}
C {lab_pin.sym} -40 -100 0 0 {name=l1 lab=lo0}
C {lab_pin.sym} -40 60 0 0 {name=l2 lab=lo90}
C {lab_pin.sym} 40 -55 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 105 2 0 {name=l4 lab=vdd}
C {lab_wire.sym} 20 -20 2 0 {name=l5 lab=mid_p1}
C {lab_pin.sym} 140 -100 0 0 {name=l6 lab=lo180}
C {lab_pin.sym} 140 60 0 0 {name=l7 lab=lo270}
C {lab_pin.sym} 220 -55 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 105 2 0 {name=l9 lab=vdd}
C {lab_wire.sym} 200 -20 2 0 {name=l10 lab=mid_p2}
C {lab_pin.sym} 320 -100 0 0 {name=l11 lab=lo90}
C {lab_pin.sym} 320 60 0 0 {name=l12 lab=lo180}
C {lab_pin.sym} 400 -55 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 400 105 2 0 {name=l14 lab=vdd}
C {lab_wire.sym} 380 -20 2 0 {name=l15 lab=mid_p3}
C {lab_pin.sym} 500 -100 0 0 {name=l16 lab=lo270}
C {lab_pin.sym} 500 60 0 0 {name=l17 lab=lo0}
C {lab_pin.sym} 580 -55 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 580 105 2 0 {name=l19 lab=vdd}
C {lab_wire.sym} 560 -20 2 0 {name=l20 lab=mid_p4}
C {lab_pin.sym} 1160 -100 0 0 {name=l21 lab=lo0}
C {lab_pin.sym} 1160 60 0 0 {name=l22 lab=lo90}
C {lab_pin.sym} 1240 -55 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1240 105 2 0 {name=l24 lab=vdd}
C {lab_wire.sym} 1220 -20 2 0 {name=l25 lab=mid_n1}
C {lab_pin.sym} 1340 -100 0 0 {name=l26 lab=lo180}
C {lab_pin.sym} 1340 60 0 0 {name=l27 lab=lo270}
C {lab_pin.sym} 1420 -55 2 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1420 105 2 0 {name=l29 lab=vdd}
C {lab_wire.sym} 1400 -20 2 0 {name=l30 lab=mid_n2}
C {lab_pin.sym} 1520 -100 0 0 {name=l31 lab=lo90}
C {lab_pin.sym} 1520 60 0 0 {name=l32 lab=lo180}
C {lab_pin.sym} 1600 -55 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1600 105 2 0 {name=l34 lab=vdd}
C {lab_wire.sym} 1580 -20 2 0 {name=l35 lab=mid_n3}
C {lab_pin.sym} 1700 -100 0 0 {name=l36 lab=lo270}
C {lab_pin.sym} 1700 60 0 0 {name=l37 lab=lo0}
C {lab_pin.sym} 1780 -55 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1780 105 2 0 {name=l39 lab=vdd}
C {lab_wire.sym} 1760 -20 2 0 {name=l40 lab=mid_n4}
C {lab_pin.sym} 640 -140 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1100 -140 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 900 250 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MU1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=ML1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MU2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 0 {name=ML2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -100 0 0 {name=MU3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=ML3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -100 0 0 {name=MU4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 60 0 0 {name=ML4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MU5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=ML5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -100 0 0 {name=MU6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 60 0 0 {name=ML6 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=MU7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=ML7 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -100 0 0 {name=MU8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 60 0 0 {name=ML8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 350 0 0 {name=CMP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF, 45 ohm at 10.4 GHz,
9 kohm at 50 MHz} 990 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CMN model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF} 990 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -190 0 0 {name=CTP model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {trim to vss, 6 fF} 650 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -190 0 0 {name=CTN model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {trim to vss, 6 fF} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 -340 3 0 {name=CB model=cap_cmim w=8.93e-6 l=8.93e-6 m=1 spiceprefix=X}
T {121 fF between the tails tunes the 2.2 nH tank to
5.28 GHz (5.15 to 5.35 GHz over the corners), common
mode 8.80 GHz (tank_ac, extracted)} 720 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 -220 3 0 {name=RD w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm across the tank, 2.6 dB less core gain
(conv, tt) keeps the IF amplifier linear at -22 dBm} 700 -60 0 0 0.2 0.2 {}

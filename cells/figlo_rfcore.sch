v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn RF core: input stage and switching quad} -460 -300 0 0 0.4 0.4 {}
T {The tails leave the cell for the tank inductors.
The LO feeds enter at the top in the order lo0, lo90, lo270, lo180.} -460 -240 0 0 0.2 0.2 {}
C {ipin.sym} -380 0 0 0 {name=p1 lab=rf_in}
C {ipin.sym} -380 40 0 0 {name=p10 lab=ib_rf}
C {iopin.sym} -380 80 2 0 {name=p11 lab=vdd_rf}
C {iopin.sym} -380 120 2 0 {name=p12 lab=vss_rf}
C {figlo_rfin.sym} 0 0 0 0 {name=xrfin}
N -380 0 -120 0 {lab=rf_in}
N -380 40 -120 40 {lab=ib_rf}
N -380 80 -120 80 {lab=vdd_rf}
N -380 120 -120 120 {lab=vss_rf}
N 120 0 280 0 {lab=tail_p}
N 120 40 280 40 {lab=tail_n}
N 200 0 200 -80 {lab=tail_p}
N 240 40 240 -40 {lab=tail_n}
C {iopin.sym} 200 -80 3 0 {name=p8 lab=tail_p}
C {iopin.sym} 240 -40 3 0 {name=p9 lab=tail_n}
C {ipin.sym} 160 80 0 0 {name=p2 lab=lo0}
C {ipin.sym} 160 120 0 0 {name=p3 lab=lo90}
C {ipin.sym} 160 160 0 0 {name=p4 lab=lo180}
C {ipin.sym} 160 200 0 0 {name=p5 lab=lo270}
N 160 80 280 80 {lab=lo0}
N 160 120 280 120 {lab=lo90}
N 160 160 280 160 {lab=lo180}
N 160 200 280 200 {lab=lo270}
C {figlo_quad.sym} 400 0 0 0 {name=xquad}
C {opin.sym} 620 0 0 0 {name=p6 lab=mix_p}
C {opin.sym} 620 40 0 0 {name=p7 lab=mix_n}
N 520 0 620 0 {lab=mix_p}
N 520 40 620 40 {lab=mix_n}
C {lab_pin.sym} 560 80 0 1 {name=l1 lab=vdd_rf}
C {lab_pin.sym} 560 120 0 1 {name=l2 lab=vss_rf}
N 520 80 560 80 {lab=vdd_rf}
N 520 120 560 120 {lab=vss_rf}

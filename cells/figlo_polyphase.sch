v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One-stage RC polyphase, inputs 2 and 4 at vss} -440 -480 0 0 0.4 0.4 {}
N -440 -300 -340 -300 {lab=lo_p}
N -340 -300 -270 -300 {lab=lo_p}
N -340 -300 -340 -100 {lab=lo_p}
N -340 -100 -270 -100 {lab=lo_p}
N -440 100 -340 100 {lab=lo_n}
N -340 100 -270 100 {lab=lo_n}
N -340 100 -340 300 {lab=lo_n}
N -340 300 -270 300 {lab=lo_n}
N -210 -300 0 -300 {lab=ph0}
N 0 -300 200 -300 {lab=ph0}
N -210 -100 0 -100 {lab=ph90}
N 0 -100 200 -100 {lab=ph90}
N -210 100 0 100 {lab=ph180}
N 0 100 200 100 {lab=ph180}
N -210 300 0 300 {lab=ph270}
N 0 300 200 300 {lab=ph270}
N 0 -240 -60 -240 {lab=vss}
N 0 -40 -60 -40 {lab=vss}
N 0 160 -60 160 {lab=vss}
N 0 360 -440 360 {lab=vss}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -440 100 0 0 {name=p2 lab=lo_n}
C {opin.sym} 200 -300 0 0 {name=p3 lab=ph0}
C {opin.sym} 200 -100 0 0 {name=p4 lab=ph90}
C {opin.sym} 200 100 0 0 {name=p5 lab=ph180}
C {opin.sym} 200 300 0 0 {name=p6 lab=ph270}
C {iopin.sym} -440 360 2 0 {name=p7 lab=vss}
C {lab_pin.sym} -60 -240 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -60 -40 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -60 160 0 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -240 -300 3 0 {name=C0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -270 2 1 {name=R0 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 -70 2 1 {name=C90 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 -100 3 0 {name=R90 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -240 100 3 0 {name=C180 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 130 2 1 {name=R180 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 0 330 2 1 {name=C270 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {55 fF, about twice the buffer
input and its wire} -330 -340 0 0 0.2 0.2 {}
T {1.1 kohm, pole at 2.6 GHz at tt} 100 -260 0 0 0.2 0.2 {}
T {1.1 kohm, pole at 2.6 GHz at tt} -330 -140 0 0 0.2 0.2 {}
T {55 fF} 100 -60 0 0 0.2 0.2 {}
T {55 fF} -330 60 0 0 0.2 0.2 {}
T {1.1 kohm} 100 140 0 0 0.2 0.2 {}
T {1.1 kohm} -330 260 0 0 0.2 0.2 {}
T {55 fF} 100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 300 3 0 {name=R270 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}

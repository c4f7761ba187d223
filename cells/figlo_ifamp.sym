v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=mix_p dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=mix_n dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=if_p dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=if_n dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ib_if dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {mix_p} -55 -47 0 0 0.2 0.2 {}
T {mix_n} -55 -27 0 0 0.2 0.2 {}
T {if_p} 55 -47 0 1 0.2 0.2 {}
T {if_n} 55 -27 0 1 0.2 0.2 {}
T {ib_if} -55 13 0 0 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -50 30 0 0 0.2 0.2 {}
T {@name} 5 -95 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 160 -100 160 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=lo_p dir=in}
T {lo_p} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=lo_n dir=in}
T {lo_n} -95 34 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ph0 dir=out}
T {ph0} 95 -6 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=ph90 dir=out}
T {ph90} 95 34 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=ph180 dir=out}
T {ph180} 95 74 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=ph270 dir=out}
T {ph270} 95 114 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vss dir=inout}
T {vss} -95 74 0 0 0.2 0.2 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}

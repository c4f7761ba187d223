v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 300 -100 300 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=rf_in dir=in}
T {rf_in} -95 -6 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=lo0 dir=in}
T {lo0} -95 74 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=lo90 dir=in}
T {lo90} -95 114 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=lo180 dir=in}
T {lo180} -95 154 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=lo270 dir=in}
T {lo270} -95 194 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=mix_p dir=out}
T {mix_p} 95 -6 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=mix_n dir=out}
T {mix_n} 95 34 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=tail_p dir=inout}
T {tail_p} 95 114 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=tail_n dir=inout}
T {tail_n} 95 154 0 1 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ib_rf dir=in}
T {ib_rf} -95 34 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vdd_rf dir=inout}
T {vdd_rf} -95 234 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=vss_rf dir=inout}
T {vss_rf} -95 274 0 0 0.2 0.2 {}
T {@symname} -60 305 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}

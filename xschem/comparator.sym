v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
L 4 -120 60 -100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=strobe dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=dec dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=pb_pre dir=in}
T {vdd} -12 -95 0 0 0.2 0.2 {}
T {vss} -12 75 0 0 0.2 0.2 {}
T {inp} -95 -70 0 0 0.2 0.2 {}
T {inn} -95 -30 0 0 0.2 0.2 {}
T {strobe} -95 10 0 0 0.2 0.2 {}
T {dec} 95 -10 0 1 0.2 0.2 {}
T {pb_pre} -95 50 0 0 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} 40 105 0 0 0.2 0.2 {}

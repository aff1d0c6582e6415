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
L 4 -120 0 -100 0 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in sim_pinnumber=3}
B 5 117.5 -72.5 122.5 -67.5 {name=bias_ok dir=out sim_pinnumber=4}
B 5 117.5 -52.5 122.5 -47.5 {name=nb_core dir=out sim_pinnumber=5}
B 5 117.5 -32.5 122.5 -27.5 {name=nb_buf dir=out sim_pinnumber=6}
B 5 117.5 -12.5 122.5 -7.5 {name=pb_load dir=out sim_pinnumber=7}
B 5 117.5 7.5 122.5 12.5 {name=pb_pre dir=out sim_pinnumber=8}
B 5 117.5 27.5 122.5 32.5 {name=vcpl dir=out sim_pinnumber=9}
B 5 117.5 47.5 122.5 52.5 {name=vbuf dir=out sim_pinnumber=10}
B 5 117.5 67.5 122.5 72.5 {name=vdet dir=out sim_pinnumber=11}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {en} -95 -7 0 0 0.2 0.2 {}
T {bias_ok} 95 -77 0 1 0.2 0.2 {}
T {nb_core} 95 -57 0 1 0.2 0.2 {}
T {nb_buf} 95 -37 0 1 0.2 0.2 {}
T {pb_load} 95 -17 0 1 0.2 0.2 {}
T {pb_pre} 95 3 0 1 0.2 0.2 {}
T {vcpl} 95 23 0 1 0.2 0.2 {}
T {vbuf} 95 43 0 1 0.2 0.2 {}
T {vdet} 95 63 0 1 0.2 0.2 {}
T {@symname} -95 -60 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}

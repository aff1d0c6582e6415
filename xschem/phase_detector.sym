v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=lo_i_p dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lo_i_n dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=lo_q_p dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=lo_q_n dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vdet dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=det_p dir=out}
B 5 117.5 17.5 122.5 22.5 {name=det_n dir=out}
T {vss} -12 95 0 0 0.2 0.2 {}
T {lo_i_p} -95 -90 0 0 0.2 0.2 {}
T {lo_i_n} -95 -50 0 0 0.2 0.2 {}
T {lo_q_p} -95 -10 0 0 0.2 0.2 {}
T {lo_q_n} -95 30 0 0 0.2 0.2 {}
T {vdet} -95 70 0 0 0.2 0.2 {}
T {det_p} 95 -30 0 1 0.2 0.2 {}
T {det_n} 95 10 0 1 0.2 0.2 {}
T {@symname} -55 -160 0 0 0.25 0.25 {}
T {@name} 40 125 0 0 0.2 0.2 {}

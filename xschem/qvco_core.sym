v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -100 150 -100 {}
L 4 -150 100 150 100 {}
L 4 -150 -100 -150 100 {}
L 4 150 -100 150 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 150 -60 170 -60 {}
L 4 150 -40 170 -40 {}
L 4 150 40 170 40 {}
L 4 150 60 170 60 {}
L 4 -170 -70 -150 -70 {}
L 4 -170 -50 -150 -50 {}
L 4 -170 -30 -150 -30 {}
L 4 -170 -10 -150 -10 {}
L 4 -170 10 -150 10 {}
L 4 -170 30 -150 30 {}
L 4 -170 50 -150 50 {}
L 4 -170 70 -150 70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 167.5 -62.5 172.5 -57.5 {name=i_p dir=inout}
B 5 167.5 -42.5 172.5 -37.5 {name=i_n dir=inout}
B 5 167.5 37.5 172.5 42.5 {name=q_p dir=inout}
B 5 167.5 57.5 172.5 62.5 {name=q_n dir=inout}
B 5 -172.5 -72.5 -167.5 -67.5 {name=vtune_p dir=in}
B 5 -172.5 -52.5 -167.5 -47.5 {name=vtune_n dir=in}
B 5 -172.5 -32.5 -167.5 -27.5 {name=band0 dir=in}
B 5 -172.5 -12.5 -167.5 -7.5 {name=band1 dir=in}
B 5 -172.5 7.5 -167.5 12.5 {name=trim_i dir=in}
B 5 -172.5 27.5 -167.5 32.5 {name=trim_q dir=in}
B 5 -172.5 47.5 -167.5 52.5 {name=nb_core dir=in}
B 5 -172.5 67.5 -167.5 72.5 {name=vcpl dir=in}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {i_p} 145 -66 0 1 0.2 0.2 {}
T {i_n} 145 -46 0 1 0.2 0.2 {}
T {q_p} 145 34 0 1 0.2 0.2 {}
T {q_n} 145 54 0 1 0.2 0.2 {}
T {vtune_p} -145 -76 0 0 0.2 0.2 {}
T {vtune_n} -145 -56 0 0 0.2 0.2 {}
T {band0} -145 -36 0 0 0.2 0.2 {}
T {band1} -145 -16 0 0 0.2 0.2 {}
T {trim_i} -145 4 0 0 0.2 0.2 {}
T {trim_q} -145 24 0 0 0.2 0.2 {}
T {nb_core} -145 44 0 0 0.2 0.2 {}
T {vcpl} -145 64 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 155 -125 0 0 0.2 0.2 {}

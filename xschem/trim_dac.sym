v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=seg7 dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=seg6 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=seg5 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=seg4 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=seg3 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=seg2 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=seg1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=seg0 dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=fine7 dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=fine6 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=fine5 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=fine4 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=fine3 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=fine2 dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=fine1 dir=in}
B 5 -142.5 147.5 -137.5 152.5 {name=fine0 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=trim_i dir=out}
B 5 137.5 17.5 142.5 22.5 {name=trim_q dir=out}
T {vdd} -12 -175 0 0 0.2 0.2 {}
T {vss} -12 155 0 0 0.2 0.2 {}
T {seg7} -115 -170 0 0 0.2 0.2 {}
T {seg6} -115 -150 0 0 0.2 0.2 {}
T {seg5} -115 -130 0 0 0.2 0.2 {}
T {seg4} -115 -110 0 0 0.2 0.2 {}
T {seg3} -115 -90 0 0 0.2 0.2 {}
T {seg2} -115 -70 0 0 0.2 0.2 {}
T {seg1} -115 -50 0 0 0.2 0.2 {}
T {seg0} -115 -30 0 0 0.2 0.2 {}
T {fine7} -115 0 0 0 0.2 0.2 {}
T {fine6} -115 20 0 0 0.2 0.2 {}
T {fine5} -115 40 0 0 0.2 0.2 {}
T {fine4} -115 60 0 0 0.2 0.2 {}
T {fine3} -115 80 0 0 0.2 0.2 {}
T {fine2} -115 100 0 0 0.2 0.2 {}
T {fine1} -115 120 0 0 0.2 0.2 {}
T {fine0} -115 140 0 0 0.2 0.2 {}
T {trim_i} 115 -30 0 1 0.2 0.2 {}
T {trim_q} 115 10 0 1 0.2 0.2 {}
T {@symname} -40 -220 0 0 0.25 0.25 {}
T {@name} 40 185 0 0 0.2 0.2 {}

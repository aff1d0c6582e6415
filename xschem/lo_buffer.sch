v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 420 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=in_p}
C {ipin.sym} 0 240 0 0 {name=p4 lab=in_n}
C {opin.sym} 1700 -60 0 0 {name=p5 lab=out_p}
C {opin.sym} 1700 -190 0 0 {name=p6 lab=out_n}
C {ipin.sym} 0 300 0 0 {name=p7 lab=nb_buf}
C {ipin.sym} 0 -300 0 0 {name=p8 lab=pb_load}
C {ipin.sym} 0 120 0 0 {name=p9 lab=vbuf}
C {sg13g2_pr/cap_cmim.sym} 200 0 3 0 {name=CIP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {input coupling, 0.6 pF:
the pair sees most of the
tank swing and limits} 130 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 3 0 {name=CIN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {matches CIP} 50 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 60 2 0 {name=RIP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {input bias feed} 410 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 180 0 0 {name=RIN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RIP} 405 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M1[1:0] l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, 2 x 15u:
switches on 0.4 V} 590 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 1 {name=M2[1:0] l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 1330 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 560 0 0 0 {name=l5 lab=g_p}
C {lab_wire.sym} 560 240 0 0 {name=l6 lab=g_n}
C {lab_wire.sym} 880 80 0 0 {name=l7 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=MT[6:0] l=0.5u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 70 x reference:
7 mA for 0.6 V at 5.85 GHz} 1100 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MLN l=0.5u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {active load, 250 uA,
later amplitude trim} 560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -300 0 0 {name=RLN w=2u l=1.54u model=rppd body=vss spiceprefix=X b=0 m=1}
T {200 ohm load,
pole above 6 GHz} 850 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 -300 0 0 {name=RLP w=2u l=1.54u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches RLN} 1170 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -300 0 1 {name=MLP l=0.5u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MLN} 1360 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -300 0 1 {name=l3 lab=pb_load}
C {sg13g2_pr/cap_cpara.sym} 1480 -140 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
T {matches CWP} 1390 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -110 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 0 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
T {LO wiring estimate} 1455 5 0 0 0.2 0.2 {}
N 0 -440 720 -440 {}
N 720 -440 840 -440 {}
N 840 -440 1160 -440 {}
N 1160 -440 1320 -440 {}
N 0 420 1000 420 {}
N 1000 420 1580 420 {}
N 0 0 170 0 {}
N 230 0 400 0 {}
N 400 0 560 0 {}
N 560 0 680 0 {}
N 400 0 400 30 {}
N 400 90 400 120 {}
N 0 120 400 120 {}
N 400 120 480 120 {}
N 480 120 480 150 {}
N 480 210 480 240 {}
N 0 240 170 240 {}
N 230 240 480 240 {}
N 480 240 560 240 {}
N 560 240 1420 240 {}
N 1420 240 1420 0 {}
N 1420 0 1360 0 {}
N 720 0 820 0 {}
N 1320 0 1220 0 {}
N 720 30 720 80 {}
N 720 80 880 80 {}
N 880 80 1000 80 {}
N 1000 80 1320 80 {}
N 1320 80 1320 30 {}
N 1000 80 1000 270 {}
N 0 300 960 300 {}
N 1000 300 1010 300 {}
N 1010 300 1010 330 {}
N 1010 330 1000 330 {}
N 1000 330 1000 420 {}
N 0 -300 680 -300 {}
N 720 -300 730 -300 {}
N 730 -300 730 -330 {}
N 730 -330 720 -330 {}
N 720 -330 720 -440 {}
N 840 -330 840 -440 {}
N 840 -270 840 -240 {}
N 840 -240 720 -240 {}
N 720 -270 720 -240 {}
N 720 -240 720 -190 {}
N 720 -190 720 -30 {}
N 720 -190 1480 -190 {}
N 1480 -190 1700 -190 {}
N 1480 -190 1480 -170 {}
N 1320 -300 1310 -300 {}
N 1310 -300 1310 -330 {}
N 1310 -330 1320 -330 {}
N 1320 -330 1320 -440 {}
N 1360 -300 1380 -300 {}
N 1160 -330 1160 -440 {}
N 1160 -270 1160 -240 {}
N 1160 -240 1320 -240 {}
N 1320 -270 1320 -240 {}
N 1320 -240 1320 -60 {}
N 1320 -60 1320 -30 {}
N 1320 -60 1580 -60 {}
N 1580 -60 1700 -60 {}
N 1580 -60 1580 -30 {}
N 1580 30 1580 420 {}

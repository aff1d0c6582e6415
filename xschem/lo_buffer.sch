v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 -280 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 -250 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=nb_buf}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=pb_load}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=vbuf}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=g_p}
T {input coupling, 0.6 pF: the pair sees most of the tank swing and limits} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CIN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=in_n}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=g_n}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RIP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vbuf}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=g_p}
T {input bias feed} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RIN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=vbuf}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=g_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1[1:0] l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=g_p}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {pair, 2 x 15u: switches on 0.4 V} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2[1:0] l=0.13u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=g_n}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MT[6:0] l=0.5u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=nb_buf}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {tail, 70 x reference: 7 mA for 0.6 V at 5.85 GHz} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RLP w=2u l=1.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 260 250 0 1 {name=l22 lab=out_p}
T {200 ohm load, pole above 6 GHz} 290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RLN w=2u l=1.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MLP l=0.5u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l26 lab=pb_load}
C {lab_pin.sym} 800 250 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 800 220 0 1 {name=l28 lab=vdd}
T {active load, 250 uA, later amplitude trim} 810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MLN l=0.5u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l30 lab=pb_load}
C {lab_pin.sym} 1060 250 0 1 {name=l31 lab=out_n}
C {lab_pin.sym} 1060 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1300 220 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 1300 250 0 1 {name=l34 lab=vss}
T {LO wiring estimate} 1330 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 0 470 0 1 {name=l36 lab=vss}

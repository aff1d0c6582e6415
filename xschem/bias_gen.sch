v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -730 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -700 0 0 {name=p3 lab=en}
C {opin.sym} -400 -670 0 0 {name=p4 lab=bias_ok}
C {opin.sym} -400 -640 0 0 {name=p5 lab=nb_core}
C {opin.sym} -400 -610 0 0 {name=p6 lab=nb_buf}
C {opin.sym} -400 -580 0 0 {name=p7 lab=pb_load}
C {opin.sym} -400 -550 0 0 {name=p8 lab=pb_pre}
C {opin.sym} -400 -520 0 0 {name=p9 lab=vcpl}
C {opin.sym} -400 -490 0 0 {name=p10 lab=vbuf}
C {opin.sym} -400 -460 0 0 {name=p11 lab=vdet}
T {ENABLE FILTER} -400 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter} 50 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vss}
T {input inverter} 950 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MCHG l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=en_n}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vdd}
T {charges 2 pF in 0.5 ns} 1850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=RHOLD w=0.5e-6 l=258u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 2700 30 0 1 {name=l14 lab=drain}
T {134 kohm, with CHOLD 260 ns} 2750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=drain}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=en_n}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=vss}
T {discharge only while en is low} 50 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 220 0 0 {name=CHOLD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 900 250 0 1 {name=l20 lab=vss}
T {about 2 pF} 950 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MEN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1780 220 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 1820 250 0 1 {name=l23 lab=off}
C {lab_pin.sym} 1820 220 0 1 {name=l24 lab=vdd}
T {trips near mid supply, 140 to 220 ns after en falls} 1850 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 220 0 0 {name=MEN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l25 lab=off}
C {lab_pin.sym} 2680 220 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 2720 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2720 220 0 1 {name=l28 lab=vss}
T {filter inverter} 2750 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MEN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=off}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=on}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=vdd}
T {drives the hold switches} 50 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MEN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l33 lab=on}
C {lab_pin.sym} 880 440 0 0 {name=l34 lab=off}
C {lab_pin.sym} 920 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=l36 lab=vss}
T {drives the hold switches} 950 380 0 0 0.15 0.15 {}
T {BETA MULTIPLIER CORE} -400 770 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l37 lab=ngate}
C {lab_pin.sym} -20 860 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 20 890 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l40 lab=vss}
T {3.5 uA, near weak inversion} 50 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 880 860 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 920 890 0 1 {name=l43 lab=rtop}
C {lab_pin.sym} 920 860 0 1 {name=l44 lab=vss}
T {K = 4} 950 800 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 860 0 0 {name=RCORE w=0.5e-6 l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 830 0 1 {name=l45 lab=rtop}
C {lab_pin.sym} 1800 890 0 1 {name=l46 lab=vss}
T {19 kohm, 3.5 uA per branch} 1850 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 860 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 830 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2680 860 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 2720 890 0 1 {name=l49 lab=pgate}
C {lab_pin.sym} 2720 860 0 1 {name=l50 lab=vdd}
T {1:1 mirror, long for low output conductance} 2750 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l52 lab=pgate}
C {lab_pin.sym} 20 1110 0 1 {name=l53 lab=ngate}
C {lab_pin.sym} 20 1080 0 1 {name=l54 lab=vdd}
T {1:1 mirror} 50 1020 0 0 0.15 0.15 {}
T {FLAT CURRENT} -400 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MXL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l56 lab=pgate}
C {lab_pin.sym} 20 1530 0 1 {name=l57 lab=stack}
C {lab_pin.sym} 20 1500 0 1 {name=l58 lab=vdd}
T {3.5 uA rising with temperature} 50 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MXB l=0.25u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l59 lab=stack}
C {lab_pin.sym} 880 1500 0 0 {name=l60 lab=stack}
C {lab_pin.sym} 920 1530 0 1 {name=l61 lab=mid}
C {lab_pin.sym} 920 1500 0 1 {name=l62 lab=vss}
T {two Vgs falling with temperature} 950 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MXA l=0.25u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l63 lab=mid}
C {lab_pin.sym} 1780 1500 0 0 {name=l64 lab=mid}
C {lab_pin.sym} 1820 1530 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l66 lab=vss}
T {lower Vgs of the stack} 1850 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1500 0 0 {name=MXC l=0.25u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l67 lab=qgate}
C {lab_pin.sym} 2680 1500 0 0 {name=l68 lab=stack}
C {lab_pin.sym} 2720 1530 0 1 {name=l69 lab=xsrc}
C {lab_pin.sym} 2720 1500 0 1 {name=l70 lab=vss}
T {one Vgs across RX} 2750 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1720 0 0 {name=RX w=0.5e-6 l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1690 0 1 {name=l71 lab=xsrc}
C {lab_pin.sym} 0 1750 0 1 {name=l72 lab=vss}
T {47 kohm, 4.7 uA within 5% over corners} 50 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1720 0 0 {name=MQ l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1690 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 1720 0 0 {name=l74 lab=qgate}
C {lab_pin.sym} 920 1750 0 1 {name=l75 lab=qgate}
C {lab_pin.sym} 920 1720 0 1 {name=l76 lab=vdd}
T {gate of every output leg} 950 1660 0 0 0.15 0.15 {}
T {HOLD SWITCHES} -400 2050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 2140 0 0 {name=l78 lab=on}
C {lab_pin.sym} 20 2170 0 1 {name=l79 lab=pgate}
C {lab_pin.sym} 20 2140 0 1 {name=l80 lab=vdd}
T {core held at zero current while off} 50 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2140 0 0 {name=MHN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2110 0 1 {name=l81 lab=ngate}
C {lab_pin.sym} 880 2140 0 0 {name=l82 lab=off}
C {lab_pin.sym} 920 2170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 2140 0 1 {name=l84 lab=vss}
T {core held at zero current while off} 950 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2140 0 0 {name=MHP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1780 2140 0 0 {name=l86 lab=on}
C {lab_pin.sym} 1820 2170 0 1 {name=l87 lab=qgate}
C {lab_pin.sym} 1820 2140 0 1 {name=l88 lab=vdd}
T {output legs off} 1850 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2140 0 0 {name=MHN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2110 0 1 {name=l89 lab=nmir}
C {lab_pin.sym} 2680 2140 0 0 {name=l90 lab=off}
C {lab_pin.sym} 2720 2170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2720 2140 0 1 {name=l92 lab=vss}
T {NMOS legs off} 2750 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=MHN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l93 lab=stack}
C {lab_pin.sym} -20 2360 0 0 {name=l94 lab=off}
C {lab_pin.sym} 20 2390 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 2360 0 1 {name=l96 lab=vss}
T {stack discharged} 50 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2360 0 0 {name=MHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2330 0 1 {name=l97 lab=nb_core}
C {lab_pin.sym} 880 2360 0 0 {name=l98 lab=off}
C {lab_pin.sym} 920 2390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 920 2360 0 1 {name=l100 lab=vss}
T {output to its off level} 950 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2360 0 0 {name=MHN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2330 0 1 {name=l101 lab=nb_buf}
C {lab_pin.sym} 1780 2360 0 0 {name=l102 lab=off}
C {lab_pin.sym} 1820 2390 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1820 2360 0 1 {name=l104 lab=vss}
T {output to its off level} 1850 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2360 0 0 {name=MHN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2330 0 1 {name=l105 lab=vcpl}
C {lab_pin.sym} 2680 2360 0 0 {name=l106 lab=off}
C {lab_pin.sym} 2720 2390 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2720 2360 0 1 {name=l108 lab=vss}
T {output to its off level} 2750 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=MHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 2580 0 0 {name=l110 lab=on}
C {lab_pin.sym} 20 2610 0 1 {name=l111 lab=pb_load}
C {lab_pin.sym} 20 2580 0 1 {name=l112 lab=vdd}
T {output to its off level} 50 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2580 0 0 {name=MHP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2550 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 880 2580 0 0 {name=l114 lab=on}
C {lab_pin.sym} 920 2610 0 1 {name=l115 lab=pb_pre}
C {lab_pin.sym} 920 2580 0 1 {name=l116 lab=vdd}
T {output to its off level} 950 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2580 0 0 {name=MHN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2550 0 1 {name=l117 lab=vdet}
C {lab_pin.sym} 1780 2580 0 0 {name=l118 lab=off}
C {lab_pin.sym} 1820 2610 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1820 2580 0 1 {name=l120 lab=vss}
T {output to its off level} 1850 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2580 0 0 {name=MHN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2550 0 1 {name=l121 lab=det_gate}
C {lab_pin.sym} 2680 2580 0 0 {name=l122 lab=off}
C {lab_pin.sym} 2720 2610 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2720 2580 0 1 {name=l124 lab=vss}
T {follower off} 2750 2520 0 0 0.15 0.15 {}
T {START-UP} -400 2910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MSU1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 20 3030 0 1 {name=l127 lab=idle}
C {lab_pin.sym} 20 3000 0 1 {name=l128 lab=vdd}
T {weak pull-up, about 1.3 uA} 50 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l129 lab=idle}
C {lab_pin.sym} 880 3000 0 0 {name=l130 lab=ngate}
C {lab_pin.sym} 920 3030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 920 3000 0 1 {name=l132 lab=vss}
T {copy of M1, pulls idle low above a third of the core current} 950 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=MSU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1780 3000 0 0 {name=l134 lab=on}
C {lab_pin.sym} 1820 3030 0 1 {name=l135 lab=idle}
C {lab_pin.sym} 1820 3000 0 1 {name=l136 lab=vdd}
T {idle is high while disabled, so the kick starts at enable} 1850 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3000 0 0 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2680 3000 0 0 {name=l138 lab=idle}
C {lab_pin.sym} 2720 3030 0 1 {name=l139 lab=idle_n}
C {lab_pin.sym} 2720 3000 0 1 {name=l140 lab=vdd}
T {sharpens the kick} 2750 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3220 0 0 {name=MSU5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3190 0 1 {name=l141 lab=idle_n}
C {lab_pin.sym} -20 3220 0 0 {name=l142 lab=idle}
C {lab_pin.sym} 20 3250 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 3220 0 1 {name=l144 lab=vss}
T {sharpens the kick} 50 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3220 0 0 {name=MSU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3190 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 880 3220 0 0 {name=l146 lab=off}
C {lab_pin.sym} 920 3250 0 1 {name=l147 lab=kick_mid}
C {lab_pin.sym} 920 3220 0 1 {name=l148 lab=vdd}
T {kick = idle and enabled} 950 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3220 0 0 {name=MSU7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3190 0 1 {name=l149 lab=kick_mid}
C {lab_pin.sym} 1780 3220 0 0 {name=l150 lab=idle_n}
C {lab_pin.sym} 1820 3250 0 1 {name=l151 lab=kick}
C {lab_pin.sym} 1820 3220 0 1 {name=l152 lab=vdd}
T {kick gate} 1850 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3220 0 0 {name=MSU8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3190 0 1 {name=l153 lab=kick}
C {lab_pin.sym} 2680 3220 0 0 {name=l154 lab=idle_n}
C {lab_pin.sym} 2720 3250 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2720 3220 0 1 {name=l156 lab=vss}
T {kick gate} 2750 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3440 0 0 {name=MSU9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 1 {name=l157 lab=kick}
C {lab_pin.sym} -20 3440 0 0 {name=l158 lab=off}
C {lab_pin.sym} 20 3470 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 3440 0 1 {name=l160 lab=vss}
T {kick gate} 50 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3440 0 0 {name=MSU10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3410 0 1 {name=l161 lab=pgate}
C {lab_pin.sym} 880 3440 0 0 {name=l162 lab=kick}
C {lab_pin.sym} 920 3470 0 1 {name=l163 lab=ngate}
C {lab_pin.sym} 920 3440 0 1 {name=l164 lab=vss}
T {injects core current during the kick} 950 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3440 0 0 {name=MSU11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3410 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1780 3440 0 0 {name=l166 lab=kick}
C {lab_pin.sym} 1820 3470 0 1 {name=l167 lab=stack}
C {lab_pin.sym} 1820 3440 0 1 {name=l168 lab=vss}
T {precharges the stack during the kick} 1850 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3440 0 0 {name=MSU12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3410 0 1 {name=l169 lab=qgate}
C {lab_pin.sym} 2680 3440 0 0 {name=l170 lab=kick}
C {lab_pin.sym} 2720 3470 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2720 3440 0 1 {name=l172 lab=vss}
T {pulls the output legs on during the kick} 2750 3380 0 0 0.15 0.15 {}
T {REFERENCE OUTPUTS} -400 3770 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3860 0 0 {name=MLC l=0.25u w=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} -20 3860 0 0 {name=l174 lab=qgate}
C {lab_pin.sym} 20 3890 0 1 {name=l175 lab=nb_core}
C {lab_pin.sym} 20 3860 0 1 {name=l176 lab=vdd}
T {100 uA leg} 50 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3860 0 0 {name=MRC l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3830 0 1 {name=l177 lab=nb_core}
C {lab_pin.sym} 880 3860 0 0 {name=l178 lab=nb_core}
C {lab_pin.sym} 920 3890 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 920 3860 0 1 {name=l180 lab=vss}
T {reference copied by the VCO tails} 950 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3860 0 0 {name=MLB l=0.25u w=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3830 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1780 3860 0 0 {name=l182 lab=qgate}
C {lab_pin.sym} 1820 3890 0 1 {name=l183 lab=nb_buf}
C {lab_pin.sym} 1820 3860 0 1 {name=l184 lab=vdd}
T {100 uA leg} 1850 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3860 0 0 {name=MRB l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3830 0 1 {name=l185 lab=nb_buf}
C {lab_pin.sym} 2680 3860 0 0 {name=l186 lab=nb_buf}
C {lab_pin.sym} 2720 3890 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2720 3860 0 1 {name=l188 lab=vss}
T {reference copied by the buffer tails} 2750 3800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4080 0 0 {name=MLK l=0.25u w=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} -20 4080 0 0 {name=l190 lab=qgate}
C {lab_pin.sym} 20 4110 0 1 {name=l191 lab=vcpl}
C {lab_pin.sym} 20 4080 0 1 {name=l192 lab=vdd}
T {50 uA leg} 50 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4080 0 0 {name=MRK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4050 0 1 {name=l193 lab=vcpl}
C {lab_pin.sym} 880 4080 0 0 {name=l194 lab=vcpl}
C {lab_pin.sym} 920 4110 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 920 4080 0 1 {name=l196 lab=vss}
T {same device as the coupling pair} 950 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4080 0 0 {name=MLN l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4050 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1780 4080 0 0 {name=l198 lab=qgate}
C {lab_pin.sym} 1820 4110 0 1 {name=l199 lab=nmir}
C {lab_pin.sym} 1820 4080 0 1 {name=l200 lab=vdd}
T {5 uA into the NMOS mirror} 1850 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4080 0 0 {name=MN l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4050 0 1 {name=l201 lab=nmir}
C {lab_pin.sym} 2680 4080 0 0 {name=l202 lab=nmir}
C {lab_pin.sym} 2720 4110 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2720 4080 0 1 {name=l204 lab=vss}
T {NMOS mirror diode, 5 uA} 2750 4020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4300 0 0 {name=MLL l=0.25u w=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4270 0 1 {name=l205 lab=pb_load}
C {lab_pin.sym} -20 4300 0 0 {name=l206 lab=nmir}
C {lab_pin.sym} 20 4330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 20 4300 0 1 {name=l208 lab=vss}
T {100 uA leg} 50 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4300 0 0 {name=MRL l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 880 4300 0 0 {name=l210 lab=pb_load}
C {lab_pin.sym} 920 4330 0 1 {name=l211 lab=pb_load}
C {lab_pin.sym} 920 4300 0 1 {name=l212 lab=vdd}
T {reference copied by the active loads} 950 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4300 0 0 {name=MLP l=0.25u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4270 0 1 {name=l213 lab=pb_pre}
C {lab_pin.sym} 1780 4300 0 0 {name=l214 lab=nmir}
C {lab_pin.sym} 1820 4330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1820 4300 0 1 {name=l216 lab=vss}
T {50 uA leg} 1850 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4300 0 0 {name=MRP l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4270 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2680 4300 0 0 {name=l218 lab=pb_pre}
C {lab_pin.sym} 2720 4330 0 1 {name=l219 lab=pb_pre}
C {lab_pin.sym} 2720 4300 0 1 {name=l220 lab=vdd}
T {reference copied by the preamp tail} 2750 4240 0 0 0.15 0.15 {}
T {BUFFER AND DETECTOR COMMON MODE} -400 4630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4720 0 0 {name=MVB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4690 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} -20 4720 0 0 {name=l222 lab=off}
C {lab_pin.sym} 20 4750 0 1 {name=l223 lab=vbuf_top}
C {lab_pin.sym} 20 4720 0 1 {name=l224 lab=vdd}
T {opens the divider while disabled} 50 4660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 4720 0 0 {name=RVB1 w=0.5e-6 l=14.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 4690 0 1 {name=l225 lab=vbuf_top}
C {lab_pin.sym} 900 4750 0 1 {name=l226 lab=vbuf}
T {divider for 0.75 V at 60 uA: 5 kohm source settles the buffer inputs} 950 4660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 4720 0 0 {name=RVB2 w=0.5e-6 l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4690 0 1 {name=l227 lab=vbuf}
C {lab_pin.sym} 1800 4750 0 1 {name=l228 lab=vss}
T {divider for 0.75 V at 60 uA: 5 kohm source settles the buffer inputs} 1850 4660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4720 0 0 {name=MDL l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4690 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2680 4720 0 0 {name=l230 lab=qgate}
C {lab_pin.sym} 2720 4750 0 1 {name=l231 lab=det_gate}
C {lab_pin.sym} 2720 4720 0 1 {name=l232 lab=vdd}
T {5 uA replica leg} 2750 4660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4940 0 0 {name=MDR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 1 {name=l233 lab=det_gate}
C {lab_pin.sym} -20 4940 0 0 {name=l234 lab=det_gate}
C {lab_pin.sym} 20 4970 0 1 {name=l235 lab=det_ref}
C {lab_pin.sym} 20 4940 0 1 {name=l236 lab=vss}
T {replica of the follower} 50 4880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 4940 0 0 {name=RDET w=0.5e-6 l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 4910 0 1 {name=l237 lab=det_ref}
C {lab_pin.sym} 900 4970 0 1 {name=l238 lab=vss}
T {0.3 V at 5 uA} 950 4880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4940 0 0 {name=MDF l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4910 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1780 4940 0 0 {name=l240 lab=det_gate}
C {lab_pin.sym} 1820 4970 0 1 {name=l241 lab=vdet}
C {lab_pin.sym} 1820 4940 0 1 {name=l242 lab=vss}
T {follower at the replica density} 1850 4880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4940 0 0 {name=MDS l=0.25u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4910 0 1 {name=l243 lab=vdet}
C {lab_pin.sym} 2680 4940 0 0 {name=l244 lab=nmir}
C {lab_pin.sym} 2720 4970 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 2720 4940 0 1 {name=l246 lab=vss}
T {10 uA sink, about 5 kohm out} 2750 4880 0 0 0.15 0.15 {}
T {BIAS OK} -400 5270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5360 0 0 {name=MCS l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5330 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} -20 5360 0 0 {name=l248 lab=qgate}
C {lab_pin.sym} 20 5390 0 1 {name=l249 lab=isense}
C {lab_pin.sym} 20 5360 0 1 {name=l250 lab=vdd}
T {5 uA copy of the output current} 50 5300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 5360 0 0 {name=RSENSE w=0.5e-6 l=177u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 5330 0 1 {name=l251 lab=isense}
C {lab_pin.sym} 900 5390 0 1 {name=l252 lab=vss}
T {0.44 V at full current} 950 5300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5360 0 0 {name=MCI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5330 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1780 5360 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1820 5390 0 1 {name=l255 lab=cur_low}
C {lab_pin.sym} 1820 5360 0 1 {name=l256 lab=vdd}
T {1.4 uA pull-up, so the trip point follows the NMOS threshold} 1850 5300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 5360 0 0 {name=MCI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 5330 0 1 {name=l257 lab=cur_low}
C {lab_pin.sym} 2680 5360 0 0 {name=l258 lab=isense}
C {lab_pin.sym} 2720 5390 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2720 5360 0 1 {name=l260 lab=vss}
T {trips at 65 to 75% of full current} 2750 5300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5580 0 0 {name=MSL l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5550 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} -20 5580 0 0 {name=l262 lab=pgate}
C {lab_pin.sym} 20 5610 0 1 {name=l263 lab=sup_ref}
C {lab_pin.sym} 20 5580 0 1 {name=l264 lab=vdd}
T {2.2 uA rising with temperature} 50 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5580 0 0 {name=MSQ l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5550 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 880 5580 0 0 {name=l266 lab=qgate}
C {lab_pin.sym} 920 5610 0 1 {name=l267 lab=sup_ref}
C {lab_pin.sym} 920 5580 0 1 {name=l268 lab=vdd}
T {flat part, about 0.5 uA} 950 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 5580 0 0 {name=RSUP w=0.5e-6 l=355u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 5550 0 1 {name=l269 lab=sup_ref}
C {lab_pin.sym} 1800 5610 0 1 {name=l270 lab=vss}
T {threshold 0.92 to 1.10 V over corners and crossings, under the 1.14 V minimum} 1850 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 5580 0 0 {name=MSC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 5550 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2680 5580 0 0 {name=l272 lab=sup_ref}
C {lab_pin.sym} 2720 5610 0 1 {name=l273 lab=sup_hi}
C {lab_pin.sym} 2720 5580 0 1 {name=l274 lab=vdd}
T {conducts once vdd exceeds sup_ref plus its Vsg} 2750 5520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=MSK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l275 lab=sup_hi}
C {lab_pin.sym} -20 5800 0 0 {name=l276 lab=nmir}
C {lab_pin.sym} 20 5830 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 20 5800 0 1 {name=l278 lab=vss}
T {2.5 uA sink} 50 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5800 0 0 {name=MSI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 5770 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 880 5800 0 0 {name=l280 lab=sup_hi}
C {lab_pin.sym} 920 5830 0 1 {name=l281 lab=sup_low}
C {lab_pin.sym} 920 5800 0 1 {name=l282 lab=vdd}
T {supply flag inverter} 950 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 5800 0 0 {name=MSI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5770 0 1 {name=l283 lab=sup_low}
C {lab_pin.sym} 1780 5800 0 0 {name=l284 lab=sup_hi}
C {lab_pin.sym} 1820 5830 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1820 5800 0 1 {name=l286 lab=vss}
T {supply flag inverter} 1850 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 5800 0 0 {name=MOK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 5770 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2680 5800 0 0 {name=l288 lab=cur_low}
C {lab_pin.sym} 2720 5830 0 1 {name=l289 lab=ok_mid}
C {lab_pin.sym} 2720 5800 0 1 {name=l290 lab=vdd}
T {NOR of the two low flags} 2750 5740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6020 0 0 {name=MOK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5990 0 1 {name=l291 lab=ok_mid}
C {lab_pin.sym} -20 6020 0 0 {name=l292 lab=sup_low}
C {lab_pin.sym} 20 6050 0 1 {name=l293 lab=ok_raw}
C {lab_pin.sym} 20 6020 0 1 {name=l294 lab=vdd}
T {NOR of the two low flags} 50 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 6020 0 0 {name=MOK3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5990 0 1 {name=l295 lab=ok_raw}
C {lab_pin.sym} 880 6020 0 0 {name=l296 lab=cur_low}
C {lab_pin.sym} 920 6050 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 920 6020 0 1 {name=l298 lab=vss}
T {NOR of the two low flags} 950 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6020 0 0 {name=MOK4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5990 0 1 {name=l299 lab=ok_raw}
C {lab_pin.sym} 1780 6020 0 0 {name=l300 lab=sup_low}
C {lab_pin.sym} 1820 6050 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1820 6020 0 1 {name=l302 lab=vss}
T {NOR of the two low flags} 1850 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 6020 0 0 {name=MOK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 5990 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 2680 6020 0 0 {name=l304 lab=ok_raw}
C {lab_pin.sym} 2720 6050 0 1 {name=l305 lab=ok_n}
C {lab_pin.sym} 2720 6020 0 1 {name=l306 lab=vdd}
T {buffer} 2750 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6240 0 0 {name=MOK6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 1 {name=l307 lab=ok_n}
C {lab_pin.sym} -20 6240 0 0 {name=l308 lab=ok_raw}
C {lab_pin.sym} 20 6270 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 20 6240 0 1 {name=l310 lab=vss}
T {buffer} 50 6180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 6240 0 0 {name=MOK7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 6210 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 880 6240 0 0 {name=l312 lab=ok_n}
C {lab_pin.sym} 920 6270 0 1 {name=l313 lab=bias_ok}
C {lab_pin.sym} 920 6240 0 1 {name=l314 lab=vdd}
T {drives a kit-cell input} 950 6180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6240 0 0 {name=MOK8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 6210 0 1 {name=l315 lab=bias_ok}
C {lab_pin.sym} 1780 6240 0 0 {name=l316 lab=ok_n}
C {lab_pin.sym} 1820 6270 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 1820 6240 0 1 {name=l318 lab=vss}
T {drives a kit-cell input} 1850 6180 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -490 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -430 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=strobe}
C {opin.sym} -400 -370 0 0 {name=p6 lab=dec}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=pb_pre}
T {PREAMPLIFIER} -400 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb_pre}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two copies (m=2) of the 50 uA reference, 100 uA} 50 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MI1 l=0.4u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=pre_n}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=vdd}
T {40 um2 as ten 10 um units (m=10): wider PMOS fingers have a higher threshold} 950 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MI2 l=0.4u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=pre_p}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=vdd}
T {matches MI1} 1850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=RL1 w=0.5e-6 l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 1 {name=l13 lab=pre_n}
C {lab_pin.sym} 2700 30 0 1 {name=l14 lab=vss}
T {carries 10 uA, outputs near 0.34 V, gain 17 to 22} 2750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RL2 w=0.5e-6 l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l15 lab=pre_p}
C {lab_pin.sym} 0 250 0 1 {name=l16 lab=vss}
T {matches RL1} 50 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MB1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l17 lab=pre_n}
C {lab_pin.sym} 880 220 0 0 {name=l18 lab=bleed}
C {lab_pin.sym} 920 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l20 lab=vss}
T {four 10 uA units (m=4) bleed 40 uA, so the load can be larger} 950 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MB2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l21 lab=pre_p}
C {lab_pin.sym} 1780 220 0 0 {name=l22 lab=bleed}
C {lab_pin.sym} 1820 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l24 lab=vss}
T {matches MB1} 1850 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 220 0 0 {name=MBL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2680 220 0 0 {name=l26 lab=pb_pre}
C {lab_pin.sym} 2720 250 0 1 {name=l27 lab=bleed}
C {lab_pin.sym} 2720 220 0 1 {name=l28 lab=vdd}
T {10 uA copy} 2750 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=bleed}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=bleed}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=vss}
T {bleed reference} 50 380 0 0 0.15 0.15 {}
T {CLOCK} -400 770 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MCK1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 20 890 0 1 {name=l35 lab=strobe_n}
C {lab_pin.sym} 20 860 0 1 {name=l36 lab=vdd}
T {latch clock, low while evaluating} 50 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=MCK1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l37 lab=strobe_n}
C {lab_pin.sym} 880 860 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 920 890 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 860 0 1 {name=l40 lab=vss}
T {latch clock, low while evaluating} 950 800 0 0 0.15 0.15 {}
T {STRONGARM LATCH} -400 1190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MLT l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l42 lab=strobe_n}
C {lab_pin.sym} 20 1310 0 1 {name=l43 lab=latch_tail}
C {lab_pin.sym} 20 1280 0 1 {name=l44 lab=vdd}
T {evaluates while strobe is high} 50 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1280 0 0 {name=MLI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l45 lab=latch_tail}
C {lab_pin.sym} 880 1280 0 0 {name=l46 lab=pre_n}
C {lab_pin.sym} 920 1310 0 1 {name=l47 lab=node_p}
C {lab_pin.sym} 920 1280 0 1 {name=l48 lab=vdd}
T {PMOS input for the 0.45 V common mode} 950 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=MLI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l49 lab=latch_tail}
C {lab_pin.sym} 1780 1280 0 0 {name=l50 lab=pre_p}
C {lab_pin.sym} 1820 1310 0 1 {name=l51 lab=node_n}
C {lab_pin.sym} 1820 1280 0 1 {name=l52 lab=vdd}
T {matches MLI1} 1850 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1280 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1250 0 1 {name=l53 lab=node_p}
C {lab_pin.sym} 2680 1280 0 0 {name=l54 lab=lat_n}
C {lab_pin.sym} 2720 1310 0 1 {name=l55 lab=lat_p}
C {lab_pin.sym} 2720 1280 0 1 {name=l56 lab=vdd}
T {regenerative pair} 2750 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l57 lab=node_n}
C {lab_pin.sym} -20 1500 0 0 {name=l58 lab=lat_p}
C {lab_pin.sym} 20 1530 0 1 {name=l59 lab=lat_n}
C {lab_pin.sym} 20 1500 0 1 {name=l60 lab=vdd}
T {regenerative pair} 50 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l61 lab=lat_p}
C {lab_pin.sym} 880 1500 0 0 {name=l62 lab=lat_n}
C {lab_pin.sym} 920 1530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l64 lab=vss}
T {regenerative pair} 950 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l65 lab=lat_n}
C {lab_pin.sym} 1780 1500 0 0 {name=l66 lab=lat_p}
C {lab_pin.sym} 1820 1530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l68 lab=vss}
T {regenerative pair} 1850 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1500 0 0 {name=MLR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l69 lab=lat_p}
C {lab_pin.sym} 2680 1500 0 0 {name=l70 lab=strobe_n}
C {lab_pin.sym} 2720 1530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2720 1500 0 1 {name=l72 lab=vss}
T {reset to vss while strobe is low} 2750 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MLR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l73 lab=lat_n}
C {lab_pin.sym} -20 1720 0 0 {name=l74 lab=strobe_n}
C {lab_pin.sym} 20 1750 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1720 0 1 {name=l76 lab=vss}
T {reset} 50 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1720 0 0 {name=MLR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1690 0 1 {name=l77 lab=node_p}
C {lab_pin.sym} 880 1720 0 0 {name=l78 lab=strobe_n}
C {lab_pin.sym} 920 1750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1720 0 1 {name=l80 lab=vss}
T {reset, clears the input-pair drains} 950 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1720 0 0 {name=MLR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 1 {name=l81 lab=node_n}
C {lab_pin.sym} 1780 1720 0 0 {name=l82 lab=strobe_n}
C {lab_pin.sym} 1820 1750 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 1720 0 1 {name=l84 lab=vss}
T {reset, clears the input-pair drains} 1850 1660 0 0 0.15 0.15 {}
T {SR LATCH AND OUTPUT} -400 2050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 2140 0 0 {name=l86 lab=lat_p}
C {lab_pin.sym} 20 2170 0 1 {name=l87 lab=set_n}
C {lab_pin.sym} 20 2140 0 1 {name=l88 lab=vdd}
T {equal loads on both latch outputs} 50 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2140 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2110 0 1 {name=l89 lab=set_n}
C {lab_pin.sym} 880 2140 0 0 {name=l90 lab=lat_p}
C {lab_pin.sym} 920 2170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 2140 0 1 {name=l92 lab=vss}
T {equal loads on both latch outputs} 950 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2140 0 0 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1780 2140 0 0 {name=l94 lab=lat_n}
C {lab_pin.sym} 1820 2170 0 1 {name=l95 lab=reset_n}
C {lab_pin.sym} 1820 2140 0 1 {name=l96 lab=vdd}
T {equal loads on both latch outputs} 1850 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2140 0 0 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2110 0 1 {name=l97 lab=reset_n}
C {lab_pin.sym} 2680 2140 0 0 {name=l98 lab=lat_n}
C {lab_pin.sym} 2720 2170 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2720 2140 0 1 {name=l100 lab=vss}
T {equal loads on both latch outputs} 2750 2080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2360 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 2360 0 0 {name=l102 lab=set_n}
C {lab_pin.sym} 20 2390 0 1 {name=l103 lab=hold_p}
C {lab_pin.sym} 20 2360 0 1 {name=l104 lab=vdd}
T {NAND pair} 50 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2360 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2330 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 880 2360 0 0 {name=l106 lab=hold_n}
C {lab_pin.sym} 920 2390 0 1 {name=l107 lab=hold_p}
C {lab_pin.sym} 920 2360 0 1 {name=l108 lab=vdd}
T {NAND pair} 950 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2360 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2330 0 1 {name=l109 lab=hold_p}
C {lab_pin.sym} 1780 2360 0 0 {name=l110 lab=set_n}
C {lab_pin.sym} 1820 2390 0 1 {name=l111 lab=q_mid}
C {lab_pin.sym} 1820 2360 0 1 {name=l112 lab=vss}
T {NAND pair} 1850 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2360 0 0 {name=MQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2330 0 1 {name=l113 lab=q_mid}
C {lab_pin.sym} 2680 2360 0 0 {name=l114 lab=hold_n}
C {lab_pin.sym} 2720 2390 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2720 2360 0 1 {name=l116 lab=vss}
T {NAND pair} 2750 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -20 2580 0 0 {name=l118 lab=reset_n}
C {lab_pin.sym} 20 2610 0 1 {name=l119 lab=hold_n}
C {lab_pin.sym} 20 2580 0 1 {name=l120 lab=vdd}
T {NAND pair} 50 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2580 0 0 {name=MQ6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2550 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 880 2580 0 0 {name=l122 lab=hold_p}
C {lab_pin.sym} 920 2610 0 1 {name=l123 lab=hold_n}
C {lab_pin.sym} 920 2580 0 1 {name=l124 lab=vdd}
T {NAND pair} 950 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2580 0 0 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2550 0 1 {name=l125 lab=hold_n}
C {lab_pin.sym} 1780 2580 0 0 {name=l126 lab=reset_n}
C {lab_pin.sym} 1820 2610 0 1 {name=l127 lab=qb_mid}
C {lab_pin.sym} 1820 2580 0 1 {name=l128 lab=vss}
T {NAND pair} 1850 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2580 0 0 {name=MQ8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2550 0 1 {name=l129 lab=qb_mid}
C {lab_pin.sym} 2680 2580 0 0 {name=l130 lab=hold_p}
C {lab_pin.sym} 2720 2610 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2720 2580 0 1 {name=l132 lab=vss}
T {NAND pair} 2750 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -20 2800 0 0 {name=l134 lab=hold_p}
C {lab_pin.sym} 20 2830 0 1 {name=l135 lab=dec_n}
C {lab_pin.sym} 20 2800 0 1 {name=l136 lab=vdd}
T {output buffer} 50 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l137 lab=dec_n}
C {lab_pin.sym} 880 2800 0 0 {name=l138 lab=hold_p}
C {lab_pin.sym} 920 2830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 920 2800 0 1 {name=l140 lab=vss}
T {output buffer} 950 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1780 2800 0 0 {name=l142 lab=dec_n}
C {lab_pin.sym} 1820 2830 0 1 {name=l143 lab=dec}
C {lab_pin.sym} 1820 2800 0 1 {name=l144 lab=vdd}
T {drives a kit-cell input} 1850 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2800 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2770 0 1 {name=l145 lab=dec}
C {lab_pin.sym} 2680 2800 0 0 {name=l146 lab=dec_n}
C {lab_pin.sym} 2720 2830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2720 2800 0 1 {name=l148 lab=vss}
T {drives a kit-cell input} 2750 2740 0 0 0.15 0.15 {}

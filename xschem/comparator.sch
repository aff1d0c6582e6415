v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=strobe}
C {opin.sym} 4350 -500 0 0 {name=p6 lab=dec}
C {ipin.sym} -200 -600 0 0 {name=p7 lab=pb_pre}
T {PREAMPLIFIER} -300 -800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MT l=0.5u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {two copies (m=2) of the
50 uA reference, 100 uA} 380 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 90 -400 0 0 {name=MI1 l=0.4u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 1 {name=MI2 l=0.4u w=10u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -400 0 1 {name=l1 lab=inn}
C {lab_pin.sym} 120 -450 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 520 -450 0 0 {name=l3 lab=vdd}
T {40 um2 as ten 10 um units (m=10),
wider PMOS fingers have
a higher threshold} -140 -470 0 0 0.2 0.2 {}
T {matches MI1} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RL1 w=0.5e-6 l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MB1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=MB2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -100 0 0 {name=RL2 w=0.5e-6 l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -300 0 0 {name=l4 lab=pre_n}
C {lab_pin.sym} 640 -300 0 1 {name=l5 lab=pre_p}
T {carries 6.8 uA, outputs near 0.35 V,
gain 17 to 22} -200 0 0 0 0.2 0.2 {}
T {matches RL1} 660 0 0 0 0.2 0.2 {}
T {four units of 10.9 uA at tt
(m=4) bleed 44 uA, so the
load can be larger} 60 60 0 0 0.2 0.2 {}
T {matches MB1} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MBL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 -220 0 0 {name=l7 lab=pb_pre}
T {bleed
reference} 340 60 0 0 0.2 0.2 {}
T {11.3 uA copy at tt} 400 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 460 -500 0 0 {name=l26 lab=tail}
C {lab_wire.sym} 390 -100 0 0 {name=l27 lab=bleed}
T {CLOCK} 900 -800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MCK1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MCK1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -300 0 0 {name=l8 lab=strobe}
T {latch clock,
low while evaluating} 1040 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -600 0 0 {name=l9 lab=strobe_n}
T {STRONGARM LATCH} 1300 -800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=MLT l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluates while
strobe is high} 1860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -400 0 0 {name=MLI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -400 0 1 {name=MLI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -400 0 0 {name=l10 lab=pre_n}
C {lab_pin.sym} 2040 -400 0 1 {name=l11 lab=pre_p}
C {lab_pin.sym} 1610 -450 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1990 -450 0 0 {name=l13 lab=vdd}
T {PMOS input for the
0.35 V common mode} 1340 -470 0 0 0.2 0.2 {}
T {matches MLI1} 2100 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -200 0 1 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 1 {name=MLN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MLN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1590 -250 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 2010 -250 0 1 {name=l15 lab=vdd}
T {regenerative pair} 1740 -260 0 0 0.2 0.2 {}
T {regenerative pair} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -200 0 0 {name=MLR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=MLR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -200 0 1 {name=MLR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 1 {name=MLR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l16 lab=strobe_n}
C {lab_pin.sym} 2240 0 0 1 {name=l17 lab=strobe_n}
C {lab_pin.sym} 2380 -200 0 1 {name=l18 lab=strobe_n}
C {lab_pin.sym} 1400 -100 0 0 {name=l19 lab=lat_p}
C {lab_pin.sym} 2200 -100 0 1 {name=l20 lab=lat_n}
T {reset, clears the
input-pair drains} 1080 -120 0 0 0.2 0.2 {}
T {reset, clears the
input-pair drains} 2400 -120 0 0 0.2 0.2 {}
T {reset to vss while
strobe is low} 1310 60 0 0 0.2 0.2 {}
T {reset} 2260 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 1960 -500 0 0 {name=l28 lab=latch_tail}
C {lab_wire.sym} 1500 -300 0 0 {name=l29 lab=node_p}
C {lab_wire.sym} 2300 -300 0 0 {name=l30 lab=node_n}
T {SR LATCH AND OUTPUT} 2450 -800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -600 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -400 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -500 0 0 {name=l21 lab=lat_p}
T {equal loads on
both latch outputs} 2490 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -200 0 1 {name=MQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -600 0 1 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 -350 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 1 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -400 0 1 {name=MQ7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -200 0 0 {name=MQ8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -600 0 0 {name=MQ6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 -350 0 0 {name=l23 lab=vss}
C {lab_wire.sym} 3050 -540 0 0 {name=l99 lab=hold_p}
C {lab_wire.sym} 2660 -500 0 0 {name=l31 lab=set_n}
C {lab_wire.sym} 2720 -320 3 0 {name=l32 lab=q_mid}
C {lab_wire.sym} 3340 -460 0 0 {name=l33 lab=hold_n}
C {lab_wire.sym} 3560 -500 0 0 {name=l34 lab=reset_n}
C {lab_wire.sym} 3380 -320 3 0 {name=l35 lab=qb_mid}
T {NAND pair} 2760 -130 0 0 0.2 0.2 {}
T {NAND pair} 3240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 1 {name=MS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -400 0 1 {name=MS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -500 0 1 {name=l24 lab=lat_n}
T {equal loads on
both latch outputs} 3560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 -600 0 0 {name=MO1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 -400 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 -500 0 0 {name=l25 lab=hold_p}
T {output buffer} 3990 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 4110 -500 0 0 {name=l36 lab=dec_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 4150 -600 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 -400 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a
kit-cell input} 4190 -300 0 0 0.2 0.2 {}
N -200 -700 4250 -700 {}
N -200 200 4250 200 {}
N -200 -300 -140 -300 {}
N -200 -200 -140 -200 {}
N 320 -600 330 -600 {}
N 330 -600 330 -630 {}
N 330 -630 320 -630 {}
N 320 -630 320 -700 {}
N -200 -600 280 -600 {}
N 110 -430 110 -500 {}
N 110 -500 320 -500 {}
N 320 -500 530 -500 {}
N 530 -500 530 -430 {}
N 320 -570 320 -500 {}
N -200 -400 70 -400 {}
N 110 -400 120 -400 {}
N 120 -400 120 -450 {}
N 530 -400 520 -400 {}
N 520 -400 520 -450 {}
N 110 -370 110 -300 {}
N 0 -130 0 -300 {}
N 0 -300 110 -300 {}
N 110 -300 200 -300 {}
N 200 -300 200 -130 {}
N 530 -370 530 -300 {}
N 640 -130 640 -300 {}
N 640 -300 530 -300 {}
N 530 -300 440 -300 {}
N 440 -300 440 -130 {}
N 0 -70 0 200 {}
N 640 -70 640 200 {}
N 200 -100 190 -100 {}
N 190 -100 190 -70 {}
N 190 -70 200 -70 {}
N 200 -70 200 200 {}
N 440 -100 450 -100 {}
N 450 -100 450 -70 {}
N 450 -70 440 -70 {}
N 440 -70 440 200 {}
N 240 -100 320 -100 {}
N 320 -100 400 -100 {}
N 320 -190 320 -100 {}
N 320 -30 320 -60 {}
N 320 -60 320 -100 {}
N 280 0 280 -60 {}
N 280 -60 320 -60 {}
N 320 0 330 0 {}
N 330 0 330 30 {}
N 330 30 320 30 {}
N 320 30 320 200 {}
N 320 -220 330 -220 {}
N 330 -220 330 -250 {}
N 330 -250 320 -250 {}
N 320 -250 320 -280 {}
N 1020 -400 1030 -400 {}
N 1030 -400 1030 -430 {}
N 1030 -430 1020 -430 {}
N 1020 -430 1020 -700 {}
N 1020 -200 1030 -200 {}
N 1030 -200 1030 -170 {}
N 1030 -170 1020 -170 {}
N 1020 -170 1020 200 {}
N 980 -400 980 -300 {}
N 980 -300 980 -200 {}
N 980 -300 920 -300 {}
N 1020 -370 1020 -300 {}
N 1020 -300 1020 -230 {}
N 1020 -300 1120 -300 {}
N 1800 -600 1810 -600 {}
N 1810 -600 1810 -630 {}
N 1810 -630 1800 -630 {}
N 1800 -630 1800 -700 {}
N 1120 -300 1120 -600 {}
N 1120 -600 1760 -600 {}
N 1600 -430 1600 -500 {}
N 1600 -500 1800 -500 {}
N 1800 -500 2000 -500 {}
N 2000 -500 2000 -430 {}
N 1800 -570 1800 -500 {}
N 1600 -400 1610 -400 {}
N 1610 -400 1610 -450 {}
N 2000 -400 1990 -400 {}
N 1990 -400 1990 -450 {}
N 1600 -370 1600 -300 {}
N 1600 -300 1600 -230 {}
N 2000 -370 2000 -300 {}
N 2000 -300 2000 -230 {}
N 1600 -170 1600 -120 {}
N 1600 -120 1600 -100 {}
N 1600 -100 1600 -30 {}
N 2000 -170 2000 -120 {}
N 2000 -120 2000 -100 {}
N 2000 -100 2000 -80 {}
N 2000 -80 2000 -30 {}
N 1600 -200 1590 -200 {}
N 1590 -200 1590 -250 {}
N 2000 -200 2010 -200 {}
N 2010 -200 2010 -250 {}
N 1600 0 1590 0 {}
N 1590 0 1590 30 {}
N 1590 30 1600 30 {}
N 1600 30 1600 200 {}
N 2000 0 2010 0 {}
N 2010 0 2010 30 {}
N 2010 30 2000 30 {}
N 2000 30 2000 200 {}
N 1640 -200 1640 -80 {}
N 1640 -80 1640 0 {}
N 1960 -200 1960 -120 {}
N 1960 -120 1960 0 {}
N 1600 -120 1960 -120 {}
N 2000 -80 1640 -80 {}
N 1260 -230 1260 -300 {}
N 1260 -300 1600 -300 {}
N 2340 -230 2340 -300 {}
N 2340 -300 2000 -300 {}
N 1400 -30 1400 -100 {}
N 1400 -100 1600 -100 {}
N 2200 -30 2200 -100 {}
N 2200 -100 2000 -100 {}
N 1260 -200 1270 -200 {}
N 1270 -200 1270 -170 {}
N 1270 -170 1260 -170 {}
N 1260 -170 1260 200 {}
N 1400 0 1410 0 {}
N 1410 0 1410 30 {}
N 1410 30 1400 30 {}
N 1400 30 1400 200 {}
N 2340 -200 2330 -200 {}
N 2330 -200 2330 -170 {}
N 2330 -170 2340 -170 {}
N 2340 -170 2340 200 {}
N 2200 0 2190 0 {}
N 2190 0 2190 30 {}
N 2190 30 2200 30 {}
N 2200 30 2200 200 {}
N 1120 -300 1120 -200 {}
N 1120 -200 1220 -200 {}
N 2570 -600 2580 -600 {}
N 2580 -600 2580 -630 {}
N 2580 -630 2570 -630 {}
N 2570 -630 2570 -700 {}
N 2570 -400 2580 -400 {}
N 2580 -400 2580 -370 {}
N 2580 -370 2570 -370 {}
N 2570 -370 2570 200 {}
N 2530 -600 2530 -500 {}
N 2530 -500 2530 -400 {}
N 2570 -570 2570 -500 {}
N 2570 -500 2570 -430 {}
N 2530 -500 2470 -500 {}
N 2720 -600 2730 -600 {}
N 2730 -600 2730 -630 {}
N 2730 -630 2720 -630 {}
N 2720 -630 2720 -700 {}
N 2920 -600 2910 -600 {}
N 2910 -600 2910 -630 {}
N 2910 -630 2920 -630 {}
N 2920 -630 2920 -700 {}
N 2720 -200 2710 -200 {}
N 2710 -200 2710 -170 {}
N 2710 -170 2720 -170 {}
N 2720 -170 2720 200 {}
N 2720 -400 2730 -400 {}
N 2730 -400 2730 -350 {}
N 2680 -600 2680 -500 {}
N 2680 -500 2680 -400 {}
N 2570 -500 2680 -500 {}
N 2720 -570 2720 -500 {}
N 2720 -500 2720 -430 {}
N 2920 -570 2920 -540 {}
N 2920 -540 2920 -500 {}
N 2920 -500 2720 -500 {}
N 2720 -370 2720 -230 {}
N 2960 -600 2960 -460 {}
N 2960 -460 2960 -200 {}
N 2960 -200 2760 -200 {}
N 3380 -600 3370 -600 {}
N 3370 -600 3370 -630 {}
N 3370 -630 3380 -630 {}
N 3380 -630 3380 -700 {}
N 3180 -600 3190 -600 {}
N 3190 -600 3190 -630 {}
N 3190 -630 3180 -630 {}
N 3180 -630 3180 -700 {}
N 3380 -200 3390 -200 {}
N 3390 -200 3390 -170 {}
N 3390 -170 3380 -170 {}
N 3380 -170 3380 200 {}
N 3380 -400 3370 -400 {}
N 3370 -400 3370 -350 {}
N 3420 -600 3420 -500 {}
N 3420 -500 3420 -400 {}
N 3380 -570 3380 -500 {}
N 3380 -500 3380 -460 {}
N 3380 -460 3380 -430 {}
N 3180 -570 3180 -500 {}
N 3180 -500 3380 -500 {}
N 3380 -370 3380 -230 {}
N 3140 -600 3140 -540 {}
N 3140 -540 3140 -200 {}
N 3140 -200 3340 -200 {}
N 2920 -540 3050 -540 {}
N 3050 -540 3140 -540 {}
N 3380 -460 2960 -460 {}
N 3580 -600 3570 -600 {}
N 3570 -600 3570 -630 {}
N 3570 -630 3580 -630 {}
N 3580 -630 3580 -700 {}
N 3580 -400 3570 -400 {}
N 3570 -400 3570 -370 {}
N 3570 -370 3580 -370 {}
N 3580 -370 3580 200 {}
N 3620 -600 3620 -500 {}
N 3620 -500 3620 -400 {}
N 3580 -570 3580 -500 {}
N 3580 -500 3580 -430 {}
N 3580 -500 3420 -500 {}
N 3620 -500 3680 -500 {}
N 3970 -600 3980 -600 {}
N 3980 -600 3980 -630 {}
N 3980 -630 3970 -630 {}
N 3970 -630 3970 -700 {}
N 3970 -400 3980 -400 {}
N 3980 -400 3980 -370 {}
N 3980 -370 3970 -370 {}
N 3970 -370 3970 200 {}
N 3930 -600 3930 -500 {}
N 3930 -500 3930 -400 {}
N 3970 -570 3970 -500 {}
N 3970 -500 3970 -430 {}
N 3930 -500 3870 -500 {}
N 4170 -600 4180 -600 {}
N 4180 -600 4180 -630 {}
N 4180 -630 4170 -630 {}
N 4170 -630 4170 -700 {}
N 4170 -400 4180 -400 {}
N 4180 -400 4180 -370 {}
N 4180 -370 4170 -370 {}
N 4170 -370 4170 200 {}
N 4130 -600 4130 -500 {}
N 4130 -500 4130 -400 {}
N 4170 -570 4170 -500 {}
N 4170 -500 4170 -430 {}
N 3970 -500 4130 -500 {}
N 4170 -500 4350 -500 {}

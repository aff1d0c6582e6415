v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cross pair, 4 x 10u:
matches NMOS gm} 400 70 0 0 0.2 0.2 {}
T {10k gate feed, 2 ns} 690 50 0 0 0.2 0.2 {}
T {replica, 1/25 of one PMOS side:
swing for buffer limiting at ss_hot} 1040 10 0 0 0.2 0.2 {}
T {copies the 100 uA
reference} 1070 130 0 0 0.2 0.2 {}
T {AC coupling,
5x the PMOS gate} 760 195 0 0 0.2 0.2 {}
T {fixed tank capacitance,
sets band 0} 370 360 0 0 0.2 0.2 {}
T {tuning varactor,
long L for matching} 400 470 0 0 0.2 0.2 {}
T {tuning varactor,
opposite sense} 400 610 0 0 0.2 0.2 {}
T {band 0 bit, 0.15 pF:
bands overlap at ss_cold} 370 770 0 0 0.2 0.2 {}
T {band switch,
tank Q near 30} 1070 805 0 0 0.2 0.2 {}
T {switch DC
return} 730 840 0 0 0.2 0.2 {}
T {band 1 bit, 0.31 pF} 370 940 0 0 0.2 0.2 {}
T {cross pair, 2 x 10u:
gm for start-up margin} 400 1160 0 0 0.2 0.2 {}
T {phase varactor, gate on the
centre node, n-well on the tank net} 170 1530 0 0 0.2 0.2 {}
T {phase varactor, gate on the
centre node, n-well on the coupling gate} 450 1530 0 0 0.2 0.2 {}
T {2.6k trim feed: centre node
settles in about 1 ns} 250 1310 0 0 0.2 0.2 {}
T {390 ohm: less path lead, so the
trim also moves the coupling gain} 610 1280 0 0 0.2 0.2 {}
T {coupling pair, 2 x 12u:
2 deg per 5 fF of skew} 710 1550 0 0 0.2 0.2 {}
T {QVCO core: I tank pushed by -Q, Q tank by +I, so Q lags I} 40 -160 0 0 0.4 0.4 {}
T {I CORE} 40 -90 0 0 0.4 0.4 {}
T {Q CORE} 40 1890 0 0 0.4 0.4 {}
T {COUPLING INTO I, FROM Q} 40 1240 0 0 0.4 0.4 {}
T {COUPLING INTO Q, FROM I} 40 1580 0 0 0.4 0.4 {}
T {same sizes as the I core} 40 1940 0 0 0.2 0.2 {}
T {same sizes as the row above} 40 1630 0 0 0.2 0.2 {}
N 600 70 600 0 {}
N 600 100 600 70 {}
N 1400 70 1400 0 {}
N 1400 100 1400 70 {}
N 640 100 680 100 {}
N 1320 100 1360 100 {}
N 740 100 1000 100 {}
N 1000 100 1260 100 {}
N 1000 20 1000 0 {}
N 1000 50 1000 20 {}
N 960 50 960 80 {}
N 960 80 1000 80 {}
N 1000 80 1000 100 {}
N 1000 100 1000 120 {}
N 1000 150 1000 180 {}
N 1000 180 1000 200 {}
N 960 150 920 150 {}
N 640 100 640 170 {}
N 640 170 740 170 {}
N 740 170 740 180 {}
N 1360 100 1360 170 {}
N 1360 170 1260 170 {}
N 1260 170 1260 180 {}
N 740 240 1400 300 {}
N 1260 240 600 300 {}
N 600 130 600 300 {}
N 600 300 600 380 {}
N 600 380 600 500 {}
N 600 500 600 640 {}
N 600 640 600 790 {}
N 600 790 600 960 {}
N 600 960 600 1110 {}
N 600 1110 600 1150 {}
N 1400 130 1400 300 {}
N 1400 300 1400 380 {}
N 1400 380 1400 500 {}
N 1400 500 1400 640 {}
N 1400 640 1400 790 {}
N 1400 790 1400 960 {}
N 1400 960 1400 1110 {}
N 1400 1110 1400 1150 {}
N 600 380 660 380 {}
N 720 380 1000 380 {}
N 1000 380 1280 380 {}
N 1340 380 1400 380 {}
N 1000 380 1000 410 {}
N 600 500 680 500 {}
N 1320 500 1400 500 {}
N 720 470 1000 470 {}
N 1000 470 1280 470 {}
N 720 530 1000 530 {}
N 1000 530 1280 530 {}
N 1000 470 1000 500 {}
N 1000 500 1000 530 {}
N 1000 500 1040 500 {}
N 600 640 680 640 {}
N 1320 640 1400 640 {}
N 720 610 720 640 {}
N 720 640 720 670 {}
N 1280 610 1280 640 {}
N 1280 640 1280 670 {}
N 720 610 1000 610 {}
N 1000 610 1280 610 {}
N 1000 610 1000 580 {}
N 600 790 660 790 {}
N 720 790 820 790 {}
N 820 790 970 790 {}
N 1030 790 1180 790 {}
N 1180 790 1280 790 {}
N 1340 790 1400 790 {}
N 820 850 820 880 {}
N 1180 850 1180 880 {}
N 1000 790 1000 760 {}
N 1000 830 1000 850 {}
N 600 960 660 960 {}
N 720 960 820 960 {}
N 820 960 970 960 {}
N 1030 960 1180 960 {}
N 1180 960 1280 960 {}
N 1340 960 1400 960 {}
N 820 1020 820 1050 {}
N 1180 1020 1180 1050 {}
N 1000 960 1000 930 {}
N 1000 1000 1000 1020 {}
N 600 1180 600 1210 {}
N 600 1210 600 1260 {}
N 1400 1180 1400 1210 {}
N 1400 1210 1400 1260 {}
N 640 1180 1400 1110 {}
N 1360 1180 600 1110 {}
N 40 0 600 0 {}
N 600 0 1000 0 {}
N 1000 0 1400 0 {}
N 480 1260 600 1260 {}
N 600 1260 1400 1260 {}
N 1400 1260 1760 1260 {}
N 1400 300 1840 300 {}
N 600 2050 600 1980 {}
N 600 2080 600 2050 {}
N 1400 2050 1400 1980 {}
N 1400 2080 1400 2050 {}
N 640 2080 680 2080 {}
N 1320 2080 1360 2080 {}
N 740 2080 1000 2080 {}
N 1000 2080 1260 2080 {}
N 1000 2000 1000 1980 {}
N 1000 2030 1000 2000 {}
N 960 2030 960 2060 {}
N 960 2060 1000 2060 {}
N 1000 2060 1000 2080 {}
N 1000 2080 1000 2100 {}
N 1000 2130 1000 2160 {}
N 1000 2160 1000 2180 {}
N 960 2130 920 2130 {}
N 640 2080 640 2150 {}
N 640 2150 740 2150 {}
N 740 2150 740 2160 {}
N 1360 2080 1360 2150 {}
N 1360 2150 1260 2150 {}
N 1260 2150 1260 2160 {}
N 740 2220 1400 2280 {}
N 1260 2220 600 2280 {}
N 600 2110 600 2280 {}
N 600 2280 600 2360 {}
N 600 2360 600 2480 {}
N 600 2480 600 2620 {}
N 600 2620 600 2770 {}
N 600 2770 600 2940 {}
N 600 2940 600 3090 {}
N 600 3090 600 3130 {}
N 1400 2110 1400 2280 {}
N 1400 2280 1400 2360 {}
N 1400 2360 1400 2480 {}
N 1400 2480 1400 2620 {}
N 1400 2620 1400 2770 {}
N 1400 2770 1400 2940 {}
N 1400 2940 1400 3090 {}
N 1400 3090 1400 3130 {}
N 600 2360 660 2360 {}
N 720 2360 1000 2360 {}
N 1000 2360 1280 2360 {}
N 1340 2360 1400 2360 {}
N 1000 2360 1000 2390 {}
N 600 2480 680 2480 {}
N 1320 2480 1400 2480 {}
N 720 2450 1000 2450 {}
N 1000 2450 1280 2450 {}
N 720 2510 1000 2510 {}
N 1000 2510 1280 2510 {}
N 1000 2450 1000 2480 {}
N 1000 2480 1000 2510 {}
N 1000 2480 1040 2480 {}
N 600 2620 680 2620 {}
N 1320 2620 1400 2620 {}
N 720 2590 720 2620 {}
N 720 2620 720 2650 {}
N 1280 2590 1280 2620 {}
N 1280 2620 1280 2650 {}
N 720 2590 1000 2590 {}
N 1000 2590 1280 2590 {}
N 1000 2590 1000 2560 {}
N 600 2770 660 2770 {}
N 720 2770 820 2770 {}
N 820 2770 970 2770 {}
N 1030 2770 1180 2770 {}
N 1180 2770 1280 2770 {}
N 1340 2770 1400 2770 {}
N 820 2830 820 2860 {}
N 1180 2830 1180 2860 {}
N 1000 2770 1000 2740 {}
N 1000 2810 1000 2830 {}
N 600 2940 660 2940 {}
N 720 2940 820 2940 {}
N 820 2940 970 2940 {}
N 1030 2940 1180 2940 {}
N 1180 2940 1280 2940 {}
N 1340 2940 1400 2940 {}
N 820 3000 820 3030 {}
N 1180 3000 1180 3030 {}
N 1000 2940 1000 2910 {}
N 1000 2980 1000 3000 {}
N 600 3160 600 3190 {}
N 600 3190 600 3240 {}
N 1400 3160 1400 3190 {}
N 1400 3190 1400 3240 {}
N 640 3160 1400 3090 {}
N 1360 3160 600 3090 {}
N 40 1980 600 1980 {}
N 600 1980 1000 1980 {}
N 1000 1980 1400 1980 {}
N 480 3240 600 3240 {}
N 600 3240 1400 3240 {}
N 1400 3240 1760 3240 {}
N 1400 2280 1840 2280 {}
N 40 3240 480 3240 {}
N 150 1450 230 1450 {}
N 230 1450 230 1480 {}
N 230 1480 230 1510 {}
N 550 1450 550 1480 {}
N 550 1480 550 1510 {}
N 270 1480 370 1480 {}
N 370 1480 510 1480 {}
N 370 1450 370 1480 {}
N 550 1450 690 1450 {}
N 690 1450 790 1450 {}
N 690 1420 690 1450 {}
N 830 1450 830 1480 {}
N 830 1480 830 1540 {}
N 830 1420 830 1390 {}
N 950 1450 1030 1450 {}
N 1030 1450 1030 1480 {}
N 1030 1480 1030 1510 {}
N 1350 1450 1350 1480 {}
N 1350 1480 1350 1510 {}
N 1070 1480 1170 1480 {}
N 1170 1480 1310 1480 {}
N 1170 1450 1170 1480 {}
N 1350 1450 1490 1450 {}
N 1490 1450 1590 1450 {}
N 1490 1420 1490 1450 {}
N 1630 1450 1630 1480 {}
N 1630 1480 1630 1540 {}
N 1630 1420 1630 1390 {}
N 150 1770 230 1770 {}
N 230 1770 230 1800 {}
N 230 1800 230 1830 {}
N 550 1770 550 1800 {}
N 550 1800 550 1830 {}
N 270 1800 370 1800 {}
N 370 1800 510 1800 {}
N 370 1770 370 1800 {}
N 550 1770 690 1770 {}
N 690 1770 790 1770 {}
N 690 1740 690 1770 {}
N 830 1770 830 1800 {}
N 830 1800 830 1860 {}
N 830 1740 830 1710 {}
N 950 1770 1030 1770 {}
N 1030 1770 1030 1800 {}
N 1030 1800 1030 1830 {}
N 1350 1770 1350 1800 {}
N 1350 1800 1350 1830 {}
N 1070 1800 1170 1800 {}
N 1170 1800 1310 1800 {}
N 1170 1770 1170 1800 {}
N 1350 1770 1490 1770 {}
N 1490 1770 1590 1770 {}
N 1490 1740 1490 1770 {}
N 1630 1770 1630 1800 {}
N 1630 1800 1630 1860 {}
N 1630 1740 1630 1710 {}
N 830 1540 1630 1540 {}
N 1630 1540 1760 1540 {}
N 830 1860 1630 1860 {}
N 1630 1860 1760 1860 {}
N 1760 1260 1760 1540 {}
N 1760 1540 1760 1860 {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 3240 0 1 {name=p2 lab=vss}
C {iopin.sym} 1840 240 0 0 {name=p3 lab=i_p}
C {iopin.sym} 1840 300 0 0 {name=p4 lab=i_n}
C {iopin.sym} 1840 2220 0 0 {name=p5 lab=q_p}
C {iopin.sym} 1840 2280 0 0 {name=p6 lab=q_n}
C {ipin.sym} 40 300 0 0 {name=p7 lab=vtune_p}
C {ipin.sym} 40 360 0 0 {name=p8 lab=vtune_n}
C {ipin.sym} 40 420 0 0 {name=p9 lab=band0}
C {ipin.sym} 40 480 0 0 {name=p10 lab=band1}
C {ipin.sym} 40 540 0 0 {name=p11 lab=trim_i}
C {ipin.sym} 40 600 0 0 {name=p12 lab=trim_q}
C {ipin.sym} 40 660 0 0 {name=p13 lab=nb_core}
C {ipin.sym} 40 720 0 0 {name=p14 lab=vcpl}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 1 {name=MPIP[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 0 {name=MPIN[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 710 100 1 0 {name=RGIP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1290 100 3 0 {name=RGIN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 940 100 0 0 {name=l1 lab=pb_i}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 50 0 0 {name=MRI l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 150 0 0 {name=MMI l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 200 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=l3 lab=nb_core}
C {sg13g2_pr/cap_cmim.sym} 740 210 2 0 {name=CAIP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 210 2 0 {name=CAIN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_wire.sym} 730 170 0 0 {name=l4 lab=gpi_n}
C {lab_wire.sym} 1340 170 0 0 {name=l5 lab=gpi_p}
C {lab_wire.sym} 600 340 0 0 {name=l6 lab=i_p}
C {sg13g2_pr/cap_cmim.sym} 690 380 3 0 {name=CFIP model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 380 1 1 {name=CFIN model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 410 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MVNIP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 1 {name=MVNIN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 500 0 1 {name=l8 lab=vtune_p}
C {lab_pin.sym} 720 500 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=MVPIP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 1 {name=MVPIN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 580 0 1 {name=l11 lab=vtune_n}
C {sg13g2_pr/cap_cmim.sym} 690 790 3 0 {name=CB0IP model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 790 1 1 {name=CB0IN model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 810 3 0 {name=MB0I l=0.13u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 820 0 0 {name=RB0IP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 820 0 0 {name=RB0IN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 910 790 0 0 {name=l12 lab=b0i_p}
C {lab_wire.sym} 1250 790 0 0 {name=l13 lab=b0i_n}
C {lab_pin.sym} 820 880 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1180 880 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 760 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1000 850 0 1 {name=l17 lab=band0}
C {sg13g2_pr/cap_cmim.sym} 690 960 3 0 {name=CB1IP model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 960 1 1 {name=CB1IN model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 3 0 {name=MB1I l=0.13u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 990 0 0 {name=RB1IP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 990 0 0 {name=RB1IN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 910 960 0 0 {name=l18 lab=b1i_p}
C {lab_wire.sym} 1250 960 0 0 {name=l19 lab=b1i_n}
C {lab_pin.sym} 820 1050 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1180 1050 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1000 930 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1000 1020 0 1 {name=l23 lab=band1}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1180 0 1 {name=MNIP[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1180 0 0 {name=MNIN[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2080 0 1 {name=MPQP[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2080 0 0 {name=MPQN[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 710 2080 1 0 {name=RGQP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1290 2080 3 0 {name=RGQN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 940 2080 0 0 {name=l25 lab=pb_q}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2030 0 0 {name=MRQ l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2130 0 0 {name=MMQ l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2180 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 2130 0 0 {name=l27 lab=nb_core}
C {sg13g2_pr/cap_cmim.sym} 740 2190 2 0 {name=CAQP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 2190 2 0 {name=CAQN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_wire.sym} 730 2150 0 0 {name=l28 lab=gpq_n}
C {lab_wire.sym} 1340 2150 0 0 {name=l29 lab=gpq_p}
C {lab_wire.sym} 600 2320 0 0 {name=l30 lab=q_p}
C {sg13g2_pr/cap_cmim.sym} 690 2360 3 0 {name=CFQP model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 2360 1 1 {name=CFQN model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2390 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2480 0 0 {name=MVNQP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2480 0 1 {name=MVNQN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2480 0 1 {name=l32 lab=vtune_p}
C {lab_pin.sym} 720 2480 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1280 2480 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2620 0 0 {name=MVPQP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2620 0 1 {name=MVPQN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2560 0 1 {name=l35 lab=vtune_n}
C {sg13g2_pr/cap_cmim.sym} 690 2770 3 0 {name=CB0QP model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 2770 1 1 {name=CB0QN model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2790 3 0 {name=MB0Q l=0.13u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 2800 0 0 {name=RB0QP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 2800 0 0 {name=RB0QN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 910 2770 0 0 {name=l36 lab=b0q_p}
C {lab_wire.sym} 1250 2770 0 0 {name=l37 lab=b0q_n}
C {lab_pin.sym} 820 2860 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 2860 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 2740 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1000 2830 0 1 {name=l41 lab=band0}
C {sg13g2_pr/cap_cmim.sym} 690 2940 3 0 {name=CB1QP model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 2940 1 1 {name=CB1QN model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2960 3 0 {name=MB1Q l=0.13u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 2970 0 0 {name=RB1QP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 2970 0 0 {name=RB1QN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 910 2940 0 0 {name=l42 lab=b1q_p}
C {lab_wire.sym} 1250 2940 0 0 {name=l43 lab=b1q_n}
C {lab_pin.sym} 820 3030 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1180 3030 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1000 2910 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1000 3000 0 1 {name=l47 lab=band1}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3160 0 1 {name=MNQP[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3160 0 0 {name=MNQN[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1980 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 150 1450 0 0 {name=l49 lab=q_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1480 0 1 {name=MXAIP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 1480 0 0 {name=MXBIP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 370 1420 0 0 {name=RTIP w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 370 1390 0 0 {name=l50 lab=trim_i}
C {lab_wire.sym} 470 1480 0 0 {name=l51 lab=cti_p}
C {sg13g2_pr/rppd.sym} 690 1390 0 0 {name=RCIP w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 1450 0 0 {name=MCIP[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 1360 0 0 {name=l52 lab=vcpl}
C {lab_wire.sym} 760 1450 0 0 {name=l53 lab=gci_p}
C {lab_pin.sym} 830 1390 0 1 {name=l54 lab=i_p}
C {lab_pin.sym} 950 1450 0 0 {name=l55 lab=q_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1480 0 1 {name=MXAIN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 1480 0 0 {name=MXBIN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1170 1420 0 0 {name=RTIN w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 1390 0 0 {name=l56 lab=trim_i}
C {lab_wire.sym} 1270 1480 0 0 {name=l57 lab=cti_n}
C {sg13g2_pr/rppd.sym} 1490 1390 0 0 {name=RCIN w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 1450 0 0 {name=MCIN[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1490 1360 0 0 {name=l58 lab=vcpl}
C {lab_wire.sym} 1560 1450 0 0 {name=l59 lab=gci_n}
C {lab_pin.sym} 1630 1390 0 1 {name=l60 lab=i_n}
C {lab_pin.sym} 150 1770 0 0 {name=l61 lab=i_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1800 0 1 {name=MXAQP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 1800 0 0 {name=MXBQP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 370 1740 0 0 {name=RTQP w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 370 1710 0 0 {name=l62 lab=trim_q}
C {lab_wire.sym} 470 1800 0 0 {name=l63 lab=ctq_p}
C {sg13g2_pr/rppd.sym} 690 1710 0 0 {name=RCQP w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 1770 0 0 {name=MCQP[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 1680 0 0 {name=l64 lab=vcpl}
C {lab_wire.sym} 760 1770 0 0 {name=l65 lab=gcq_p}
C {lab_pin.sym} 830 1710 0 1 {name=l66 lab=q_p}
C {lab_pin.sym} 950 1770 0 0 {name=l67 lab=i_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1800 0 1 {name=MXAQN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 1800 0 0 {name=MXBQN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1170 1740 0 0 {name=RTQN w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1170 1710 0 0 {name=l68 lab=trim_q}
C {lab_wire.sym} 1270 1800 0 0 {name=l69 lab=ctq_n}
C {sg13g2_pr/rppd.sym} 1490 1710 0 0 {name=RCQN w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 1770 0 0 {name=MCQN[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1490 1680 0 0 {name=l70 lab=vcpl}
C {lab_wire.sym} 1560 1770 0 0 {name=l71 lab=gcq_n}
C {lab_pin.sym} 1630 1710 0 1 {name=l72 lab=q_n}

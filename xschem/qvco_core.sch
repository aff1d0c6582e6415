v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=i_p}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=i_n}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=q_p}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=q_n}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=vtune_p}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=vtune_n}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=band0}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=band1}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=trim_i}
C {ipin.sym} -300 -70 0 0 {name=p12 lab=trim_q}
C {ipin.sym} -300 -40 0 0 {name=p13 lab=nb_core}
C {ipin.sym} -300 -10 0 0 {name=p14 lab=vcpl}
T {QVCO core: I tank pushed by -Q, Q tank by +I, so Q lags I} -300 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIP[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=i_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=i_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cross pair, 2 x 10u: gm for start-up margin} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNIN[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=i_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=i_p}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPIP[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=gpi_n}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=i_p}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {cross pair, 4 x 10u: matches NMOS gm} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPIN[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=gpi_p}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=i_n}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CAIP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l17 lab=i_n}
C {lab_pin.sym} 1040 30 0 1 {name=l18 lab=gpi_n}
T {AC coupling, 5x the PMOS gate} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CAIN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=i_p}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=gpi_p}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RGIP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l21 lab=pb_i}
C {lab_pin.sym} 0 250 0 1 {name=l22 lab=gpi_n}
T {10k gate feed, 2 ns} 30 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RGIN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 1 {name=l23 lab=pb_i}
C {lab_pin.sym} 260 250 0 1 {name=l24 lab=gpi_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MRI l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 220 0 0 {name=l26 lab=pb_i}
C {lab_pin.sym} 540 250 0 1 {name=l27 lab=pb_i}
C {lab_pin.sym} 540 220 0 1 {name=l28 lab=vdd}
T {replica, 1/25 of one PMOS side: swing for buffer limiting at ss_hot} 550 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MMI l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l29 lab=pb_i}
C {lab_pin.sym} 760 220 0 0 {name=l30 lab=nb_core}
C {lab_pin.sym} 800 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l32 lab=vss}
T {copies the 100 uA reference} 810 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 220 0 0 {name=CFIP model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 1 {name=l33 lab=i_p}
C {lab_pin.sym} 1040 250 0 1 {name=l34 lab=vss}
T {fixed tank capacitance, sets band 0} 1070 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=CFIN model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l35 lab=i_n}
C {lab_pin.sym} 1300 250 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MVNIP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l37 lab=vtune_p}
C {lab_pin.sym} -20 440 0 0 {name=l38 lab=i_p}
C {lab_pin.sym} 20 470 0 1 {name=l39 lab=vtune_p}
C {lab_pin.sym} 20 440 0 1 {name=l40 lab=vss}
T {tuning varactor, long L for matching} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MVNIN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l41 lab=vtune_p}
C {lab_pin.sym} 240 440 0 0 {name=l42 lab=i_n}
C {lab_pin.sym} 280 470 0 1 {name=l43 lab=vtune_p}
C {lab_pin.sym} 280 440 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MVPIP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l45 lab=vtune_n}
C {lab_pin.sym} 500 440 0 0 {name=l46 lab=i_p}
C {lab_pin.sym} 540 470 0 1 {name=l47 lab=vtune_n}
C {lab_pin.sym} 540 440 0 1 {name=l48 lab=vtune_n}
T {tuning varactor, opposite sense} 550 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MVPIN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l49 lab=vtune_n}
C {lab_pin.sym} 760 440 0 0 {name=l50 lab=i_n}
C {lab_pin.sym} 800 470 0 1 {name=l51 lab=vtune_n}
C {lab_pin.sym} 800 440 0 1 {name=l52 lab=vtune_n}
C {sg13g2_pr/cap_cmim.sym} 1040 440 0 0 {name=CB0IP model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 1 {name=l53 lab=i_p}
C {lab_pin.sym} 1040 470 0 1 {name=l54 lab=b0i_p}
T {band 0 bit, 0.15 pF: bands overlap at ss_cold} 1070 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=CB0IN model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l55 lab=i_n}
C {lab_pin.sym} 1300 470 0 1 {name=l56 lab=b0i_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MB0I l=0.13u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=b0i_p}
C {lab_pin.sym} -20 660 0 0 {name=l58 lab=band0}
C {lab_pin.sym} 20 690 0 1 {name=l59 lab=b0i_n}
C {lab_pin.sym} 20 660 0 1 {name=l60 lab=vss}
T {band switch, tank Q near 30} 30 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=RB0IP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 630 0 1 {name=l61 lab=b0i_p}
C {lab_pin.sym} 260 690 0 1 {name=l62 lab=vss}
T {switch DC return} 290 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 660 0 0 {name=RB0IN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 1 {name=l63 lab=b0i_n}
C {lab_pin.sym} 520 690 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=CB1IP model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 1 {name=l65 lab=i_p}
C {lab_pin.sym} 780 690 0 1 {name=l66 lab=b1i_p}
T {band 1 bit, 0.31 pF} 810 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 660 0 0 {name=CB1IN model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 1 {name=l67 lab=i_n}
C {lab_pin.sym} 1040 690 0 1 {name=l68 lab=b1i_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MB1I l=0.13u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l69 lab=b1i_p}
C {lab_pin.sym} 1280 660 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 1320 690 0 1 {name=l71 lab=b1i_n}
C {lab_pin.sym} 1320 660 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RB1IP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l73 lab=b1i_p}
C {lab_pin.sym} 0 910 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=RB1IN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 850 0 1 {name=l75 lab=b1i_n}
C {lab_pin.sym} 260 910 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MCIP[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l77 lab=i_p}
C {lab_pin.sym} 500 880 0 0 {name=l78 lab=gci_p}
C {lab_pin.sym} 540 910 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=l80 lab=vss}
T {coupling pair, 2 x 12u: 2 deg per 5 fF of skew} 550 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MCIN[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l81 lab=i_n}
C {lab_pin.sym} 760 880 0 0 {name=l82 lab=gci_n}
C {lab_pin.sym} 800 910 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MXAIP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l85 lab=q_n}
C {lab_pin.sym} 1020 880 0 0 {name=l86 lab=cti_p}
C {lab_pin.sym} 1060 910 0 1 {name=l87 lab=q_n}
C {lab_pin.sym} 1060 880 0 1 {name=l88 lab=q_n}
T {phase varactor, gate on the centre node, own n-well on the tank net} 1070 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=MXBIP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l89 lab=gci_p}
C {lab_pin.sym} 1280 880 0 0 {name=l90 lab=cti_p}
C {lab_pin.sym} 1320 910 0 1 {name=l91 lab=gci_p}
C {lab_pin.sym} 1320 880 0 1 {name=l92 lab=gci_p}
T {phase varactor, gate on the centre node, own n-well on the coupling gate} 1330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MXAIN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=q_p}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=cti_n}
C {lab_pin.sym} 20 1130 0 1 {name=l95 lab=q_p}
C {lab_pin.sym} 20 1100 0 1 {name=l96 lab=q_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1100 0 0 {name=MXBIN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l97 lab=gci_n}
C {lab_pin.sym} 240 1100 0 0 {name=l98 lab=cti_n}
C {lab_pin.sym} 280 1130 0 1 {name=l99 lab=gci_n}
C {lab_pin.sym} 280 1100 0 1 {name=l100 lab=gci_n}
C {sg13g2_pr/rppd.sym} 520 1100 0 0 {name=RTIP w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1070 0 1 {name=l101 lab=trim_i}
C {lab_pin.sym} 520 1130 0 1 {name=l102 lab=cti_p}
T {2.6k trim feed: centre node settles in about 1 ns} 550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1100 0 0 {name=RTIN w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1070 0 1 {name=l103 lab=trim_i}
C {lab_pin.sym} 780 1130 0 1 {name=l104 lab=cti_n}
C {sg13g2_pr/rppd.sym} 1040 1100 0 0 {name=RCIP w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1070 0 1 {name=l105 lab=vcpl}
C {lab_pin.sym} 1040 1130 0 1 {name=l106 lab=gci_p}
T {390 ohm: less path lead, so the trim also moves the coupling gain} 1070 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1100 0 0 {name=RCIN w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1070 0 1 {name=l107 lab=vcpl}
C {lab_pin.sym} 1300 1130 0 1 {name=l108 lab=gci_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=MNQP[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l115 lab=q_p}
C {lab_pin.sym} 760 1320 0 0 {name=l116 lab=q_n}
C {lab_pin.sym} 800 1350 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=MNQN[1:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l119 lab=q_n}
C {lab_pin.sym} 1020 1320 0 0 {name=l120 lab=q_p}
C {lab_pin.sym} 1060 1350 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1060 1320 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=MPQP[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1280 1320 0 0 {name=l124 lab=gpq_n}
C {lab_pin.sym} 1320 1350 0 1 {name=l125 lab=q_p}
C {lab_pin.sym} 1320 1320 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPQN[3:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l128 lab=gpq_p}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=q_n}
C {lab_pin.sym} 20 1540 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 1540 0 0 {name=CAQP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1510 0 1 {name=l131 lab=q_n}
C {lab_pin.sym} 260 1570 0 1 {name=l132 lab=gpq_n}
C {sg13g2_pr/cap_cmim.sym} 520 1540 0 0 {name=CAQN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1510 0 1 {name=l133 lab=q_p}
C {lab_pin.sym} 520 1570 0 1 {name=l134 lab=gpq_p}
C {sg13g2_pr/rppd.sym} 780 1540 0 0 {name=RGQP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1510 0 1 {name=l135 lab=pb_q}
C {lab_pin.sym} 780 1570 0 1 {name=l136 lab=gpq_n}
C {sg13g2_pr/rppd.sym} 1040 1540 0 0 {name=RGQN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1510 0 1 {name=l137 lab=pb_q}
C {lab_pin.sym} 1040 1570 0 1 {name=l138 lab=gpq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1540 0 0 {name=MRQ l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1510 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1280 1540 0 0 {name=l140 lab=pb_q}
C {lab_pin.sym} 1320 1570 0 1 {name=l141 lab=pb_q}
C {lab_pin.sym} 1320 1540 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MMQ l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l143 lab=pb_q}
C {lab_pin.sym} -20 1760 0 0 {name=l144 lab=nb_core}
C {lab_pin.sym} 20 1790 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1760 0 0 {name=CFQP model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l147 lab=q_p}
C {lab_pin.sym} 260 1790 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 1760 0 0 {name=CFQN model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l149 lab=q_n}
C {lab_pin.sym} 520 1790 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=MVNQP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l151 lab=vtune_p}
C {lab_pin.sym} 760 1760 0 0 {name=l152 lab=q_p}
C {lab_pin.sym} 800 1790 0 1 {name=l153 lab=vtune_p}
C {lab_pin.sym} 800 1760 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=MVNQN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l155 lab=vtune_p}
C {lab_pin.sym} 1020 1760 0 0 {name=l156 lab=q_n}
C {lab_pin.sym} 1060 1790 0 1 {name=l157 lab=vtune_p}
C {lab_pin.sym} 1060 1760 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1760 0 0 {name=MVPQP[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l159 lab=vtune_n}
C {lab_pin.sym} 1280 1760 0 0 {name=l160 lab=q_p}
C {lab_pin.sym} 1320 1790 0 1 {name=l161 lab=vtune_n}
C {lab_pin.sym} 1320 1760 0 1 {name=l162 lab=vtune_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MVPQN[3:0] l=0.5u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l163 lab=vtune_n}
C {lab_pin.sym} -20 1980 0 0 {name=l164 lab=q_n}
C {lab_pin.sym} 20 2010 0 1 {name=l165 lab=vtune_n}
C {lab_pin.sym} 20 1980 0 1 {name=l166 lab=vtune_n}
C {sg13g2_pr/cap_cmim.sym} 260 1980 0 0 {name=CB0QP model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1950 0 1 {name=l167 lab=q_p}
C {lab_pin.sym} 260 2010 0 1 {name=l168 lab=b0q_p}
C {sg13g2_pr/cap_cmim.sym} 520 1980 0 0 {name=CB0QN model=cap_cmim w=10.1u l=10.1u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1950 0 1 {name=l169 lab=q_n}
C {lab_pin.sym} 520 2010 0 1 {name=l170 lab=b0q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1980 0 0 {name=MB0Q l=0.13u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l171 lab=b0q_p}
C {lab_pin.sym} 760 1980 0 0 {name=l172 lab=band0}
C {lab_pin.sym} 800 2010 0 1 {name=l173 lab=b0q_n}
C {lab_pin.sym} 800 1980 0 1 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1980 0 0 {name=RB0QP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1950 0 1 {name=l175 lab=b0q_p}
C {lab_pin.sym} 1040 2010 0 1 {name=l176 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1980 0 0 {name=RB0QN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1950 0 1 {name=l177 lab=b0q_n}
C {lab_pin.sym} 1300 2010 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CB1QP model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l179 lab=q_p}
C {lab_pin.sym} 0 2230 0 1 {name=l180 lab=b1q_p}
C {sg13g2_pr/cap_cmim.sym} 260 2200 0 0 {name=CB1QN model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2170 0 1 {name=l181 lab=q_n}
C {lab_pin.sym} 260 2230 0 1 {name=l182 lab=b1q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MB1Q l=0.13u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l183 lab=b1q_p}
C {lab_pin.sym} 500 2200 0 0 {name=l184 lab=band1}
C {lab_pin.sym} 540 2230 0 1 {name=l185 lab=b1q_n}
C {lab_pin.sym} 540 2200 0 1 {name=l186 lab=vss}
C {sg13g2_pr/rppd.sym} 780 2200 0 0 {name=RB1QP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2170 0 1 {name=l187 lab=b1q_p}
C {lab_pin.sym} 780 2230 0 1 {name=l188 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 2200 0 0 {name=RB1QN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2170 0 1 {name=l189 lab=b1q_n}
C {lab_pin.sym} 1040 2230 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MCQP[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l191 lab=q_p}
C {lab_pin.sym} 1280 2200 0 0 {name=l192 lab=gcq_p}
C {lab_pin.sym} 1320 2230 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1320 2200 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MCQN[1:0] l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l195 lab=q_n}
C {lab_pin.sym} -20 2420 0 0 {name=l196 lab=gcq_n}
C {lab_pin.sym} 20 2450 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2420 0 0 {name=MXAQP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2390 0 1 {name=l199 lab=i_p}
C {lab_pin.sym} 240 2420 0 0 {name=l200 lab=ctq_p}
C {lab_pin.sym} 280 2450 0 1 {name=l201 lab=i_p}
C {lab_pin.sym} 280 2420 0 1 {name=l202 lab=i_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2420 0 0 {name=MXBQP[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l203 lab=gcq_p}
C {lab_pin.sym} 500 2420 0 0 {name=l204 lab=ctq_p}
C {lab_pin.sym} 540 2450 0 1 {name=l205 lab=gcq_p}
C {lab_pin.sym} 540 2420 0 1 {name=l206 lab=gcq_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2420 0 0 {name=MXAQN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2390 0 1 {name=l207 lab=i_n}
C {lab_pin.sym} 760 2420 0 0 {name=l208 lab=ctq_n}
C {lab_pin.sym} 800 2450 0 1 {name=l209 lab=i_n}
C {lab_pin.sym} 800 2420 0 1 {name=l210 lab=i_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2420 0 0 {name=MXBQN[3:0] l=0.5u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2390 0 1 {name=l211 lab=gcq_n}
C {lab_pin.sym} 1020 2420 0 0 {name=l212 lab=ctq_n}
C {lab_pin.sym} 1060 2450 0 1 {name=l213 lab=gcq_n}
C {lab_pin.sym} 1060 2420 0 1 {name=l214 lab=gcq_n}
C {sg13g2_pr/rppd.sym} 1300 2420 0 0 {name=RTQP w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2390 0 1 {name=l215 lab=trim_q}
C {lab_pin.sym} 1300 2450 0 1 {name=l216 lab=ctq_p}
C {sg13g2_pr/rppd.sym} 0 2640 0 0 {name=RTQN w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2610 0 1 {name=l217 lab=trim_q}
C {lab_pin.sym} 0 2670 0 1 {name=l218 lab=ctq_n}
C {sg13g2_pr/rppd.sym} 260 2640 0 0 {name=RCQP w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2610 0 1 {name=l219 lab=vcpl}
C {lab_pin.sym} 260 2670 0 1 {name=l220 lab=gcq_p}
C {sg13g2_pr/rppd.sym} 520 2640 0 0 {name=RCQN w=1u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2610 0 1 {name=l221 lab=vcpl}
C {lab_pin.sym} 520 2670 0 1 {name=l222 lab=gcq_n}

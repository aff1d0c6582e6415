v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=lo_i_p}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=lo_i_n}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=lo_q_p}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=lo_q_n}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=vdet}
C {opin.sym} -300 -220 0 0 {name=p7 lab=det_p}
C {opin.sym} -300 -190 0 0 {name=p8 lab=det_n}
T {Quad A is gated by I and fed Q, quad B the reverse, so the fed-path delay cancels in the sum} -300 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFAP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=lo_q_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=fA_p}
T {fed LO coupling, 10x the switch nodes} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CFAN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=lo_q_n}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=fA_n}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RFAP w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdet}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=fA_p}
T {channel bias at 0.3 V} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RFAN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l7 lab=vdet}
C {lab_pin.sym} 780 30 0 1 {name=l8 lab=fA_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=fA_p}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=lo_i_p}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=mix_p}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {switch, small to spare the LO} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MSA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=fA_n}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=lo_i_p}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=mix_n}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MSA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=fA_p}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=lo_i_n}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=mix_n}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MSA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l21 lab=fA_n}
C {lab_pin.sym} 240 220 0 0 {name=l22 lab=lo_i_n}
C {lab_pin.sym} 280 250 0 1 {name=l23 lab=mix_p}
C {lab_pin.sym} 280 220 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CFBP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l25 lab=lo_i_p}
C {lab_pin.sym} 520 250 0 1 {name=l26 lab=fB_p}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=CFBN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l27 lab=lo_i_n}
C {lab_pin.sym} 780 250 0 1 {name=l28 lab=fB_n}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RFBP w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 1 {name=l29 lab=vdet}
C {lab_pin.sym} 1040 250 0 1 {name=l30 lab=fB_p}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=RFBN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 1 {name=l31 lab=vdet}
C {lab_pin.sym} 1300 250 0 1 {name=l32 lab=fB_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=fB_p}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=lo_q_p}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=mix_p}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MSB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l37 lab=fB_n}
C {lab_pin.sym} 240 440 0 0 {name=l38 lab=lo_q_p}
C {lab_pin.sym} 280 470 0 1 {name=l39 lab=mix_n}
C {lab_pin.sym} 280 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MSB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l41 lab=fB_p}
C {lab_pin.sym} 500 440 0 0 {name=l42 lab=lo_q_n}
C {lab_pin.sym} 540 470 0 1 {name=l43 lab=mix_n}
C {lab_pin.sym} 540 440 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MSB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l45 lab=fB_n}
C {lab_pin.sym} 760 440 0 0 {name=l46 lab=lo_q_n}
C {lab_pin.sym} 800 470 0 1 {name=l47 lab=mix_p}
C {lab_pin.sym} 800 440 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RDP w=0.5u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 1 {name=l49 lab=mix_p}
C {lab_pin.sym} 1040 470 0 1 {name=l50 lab=det_p}
T {1.25 kohm and 1.0 pF; with the switches and the 0.4 pF preamp input about 4 ns at ss_hot} 1070 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=RDN w=0.5u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 1 {name=l51 lab=mix_n}
C {lab_pin.sym} 1300 470 0 1 {name=l52 lab=det_n}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CDP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l53 lab=det_p}
C {lab_pin.sym} 0 690 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=CDN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=det_n}
C {lab_pin.sym} 260 690 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 660 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l57 lab=det_p}
C {lab_pin.sym} 520 690 0 1 {name=l58 lab=vss}
T {detector wiring estimate} 550 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 660 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 630 0 1 {name=l59 lab=det_n}
C {lab_pin.sym} 780 690 0 1 {name=l60 lab=vss}

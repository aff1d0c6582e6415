v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 980 0 1 {name=p1 lab=vss}
C {ipin.sym} 0 540 0 0 {name=p2 lab=lo_i_p}
C {ipin.sym} 0 460 0 0 {name=p3 lab=lo_i_n}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=lo_q_p}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=lo_q_n}
C {ipin.sym} 0 -380 0 0 {name=p6 lab=vdet}
C {opin.sym} 2200 80 0 0 {name=p7 lab=det_p}
C {opin.sym} 2200 800 0 0 {name=p8 lab=det_n}
C {sg13g2_pr/cap_cmim.sym} 240 -140 3 0 {name=CFAP model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -220 3 0 {name=CFAN model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -310 0 0 {name=RFAP w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 -310 0 0 {name=RFAN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 460 -140 0 0 {name=l1 lab=fA_p}
C {lab_wire.sym} 460 -220 0 0 {name=l2 lab=fA_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MSA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 1 {name=MSA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 1 {name=MSA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1180 40 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=lo_i_n}
C {lab_pin.sym} 1380 0 0 1 {name=l6 lab=lo_i_n}
C {lab_wire.sym} 940 0 0 0 {name=l7 lab=lo_i_p}
C {sg13g2_pr/cap_cmim.sym} 240 540 3 0 {name=CFBP model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 460 3 0 {name=CFBN model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 370 0 0 {name=RFBP w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1180 370 0 0 {name=RFBN w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 460 540 0 0 {name=l8 lab=fB_p}
C {lab_wire.sym} 460 460 0 0 {name=l9 lab=fB_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 680 0 0 {name=MSB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 1 {name=MSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=MSB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 680 0 1 {name=MSB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 720 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1180 720 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 680 0 0 {name=l12 lab=lo_q_n}
C {lab_pin.sym} 1380 680 0 1 {name=l13 lab=lo_q_n}
C {lab_wire.sym} 940 680 0 0 {name=l14 lab=lo_q_p}
C {lab_pin.sym} 600 300 0 0 {name=l15 lab=vdet}
C {lab_wire.sym} 1520 80 0 0 {name=l16 lab=mix_p}
C {lab_wire.sym} 1580 800 0 0 {name=l17 lab=mix_n}
C {sg13g2_pr/rppd.sym} 1720 80 3 0 {name=RDP w=0.5u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1720 800 3 0 {name=RDN w=0.5u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 110 0 0 {name=CDP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 110 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1880 140 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2040 140 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 830 0 0 {name=CDN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2040 830 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
T {Quad A is gated by I and fed Q, quad B the reverse,
so the fed-path delay cancels in the sum} 0 -520 0 0 0.4 0.4 {}
T {quad A} 900 -480 0 0 0.4 0.4 {}
T {quad B} 900 200 0 0 0.4 0.4 {}
T {fed LO coupling,
about 20x the switch nodes} 150 -110 0 0 0.2 0.2 {}
T {matches CFAP} 150 570 0 0 0.2 0.2 {}
T {channel bias at 0.2 V} 530 -330 0 0 0.2 0.2 {}
T {matches RFAP} 580 350 0 0 0.2 0.2 {}
T {switches, small to spare the LO} 580 150 0 0 0.2 0.2 {}
T {switches match MSA1} 580 830 0 0 0.2 0.2 {}
T {1.25 kohm and 1.0 pF, about 4 ns at ss_hot
with the switches and the 0.4 pF preamp input} 1660 -10 0 0 0.2 0.2 {}
T {matches RDP and CDP} 1660 720 0 0 0.2 0.2 {}
T {detector wiring estimate} 2060 180 0 0 0.2 0.2 {}
T {matches CWP} 2060 900 0 0 0.2 0.2 {}
N 0 -140 210 -140 {}
N 0 -220 210 -220 {}
N 270 -140 460 -140 {}
N 460 -140 700 -140 {}
N 270 -220 460 -220 {}
N 460 -220 1180 -220 {}
N 700 -380 700 -340 {}
N 1180 -380 1180 -340 {}
N 700 -280 700 -140 {}
N 700 -140 700 -60 {}
N 1180 -280 1180 -220 {}
N 1180 -220 1180 -60 {}
N 580 -30 580 -60 {}
N 580 -60 700 -60 {}
N 700 -60 820 -60 {}
N 820 -60 820 -30 {}
N 580 0 700 0 {}
N 700 0 820 0 {}
N 700 0 700 40 {}
N 1060 -30 1060 -60 {}
N 1060 -60 1180 -60 {}
N 1180 -60 1300 -60 {}
N 1300 -60 1300 -30 {}
N 1060 0 1180 0 {}
N 1180 0 1300 0 {}
N 1180 0 1180 40 {}
N 540 0 500 0 {}
N 1340 0 1380 0 {}
N 860 0 940 0 {}
N 940 0 1020 0 {}
N 820 30 820 80 {}
N 820 80 1300 80 {}
N 1300 30 1300 80 {}
N 1300 80 1520 80 {}
N 580 30 580 120 {}
N 580 120 1060 120 {}
N 1060 30 1060 120 {}
N 1060 120 1580 120 {}
N 0 540 210 540 {}
N 0 460 210 460 {}
N 270 540 460 540 {}
N 460 540 700 540 {}
N 270 460 460 460 {}
N 460 460 1180 460 {}
N 700 300 700 340 {}
N 1180 300 1180 340 {}
N 700 400 700 540 {}
N 700 540 700 620 {}
N 1180 400 1180 460 {}
N 1180 460 1180 620 {}
N 580 650 580 620 {}
N 580 620 700 620 {}
N 700 620 820 620 {}
N 820 620 820 650 {}
N 580 680 700 680 {}
N 700 680 820 680 {}
N 700 680 700 720 {}
N 1060 650 1060 620 {}
N 1060 620 1180 620 {}
N 1180 620 1300 620 {}
N 1300 620 1300 650 {}
N 1060 680 1180 680 {}
N 1180 680 1300 680 {}
N 1180 680 1180 720 {}
N 540 680 500 680 {}
N 1340 680 1380 680 {}
N 860 680 940 680 {}
N 940 680 1020 680 {}
N 820 710 820 760 {}
N 820 760 1300 760 {}
N 1300 710 1300 760 {}
N 1300 760 1520 760 {}
N 580 710 580 800 {}
N 580 800 1060 800 {}
N 1060 710 1060 800 {}
N 1060 800 1580 800 {}
N 0 -380 700 -380 {}
N 700 -380 1180 -380 {}
N 600 300 700 300 {}
N 700 300 1180 300 {}
N 1520 80 1520 760 {}
N 1580 120 1580 800 {}
N 1520 80 1690 80 {}
N 1580 800 1690 800 {}
N 1750 80 1880 80 {}
N 1880 80 2040 80 {}
N 2040 80 2200 80 {}
N 1750 800 1880 800 {}
N 1880 800 2040 800 {}
N 2040 800 2200 800 {}
N 0 980 1880 980 {}
N 1880 980 2040 980 {}
N 1880 860 1880 980 {}
N 2040 860 2040 980 {}

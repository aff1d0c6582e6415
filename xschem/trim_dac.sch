v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -850 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -850 520 0 1 {name=p2 lab=vss}
C {ipin.sym} -850 -500 0 0 {name=p3 lab=seg7}
C {ipin.sym} -850 -450 0 0 {name=p4 lab=seg6}
C {ipin.sym} -850 -400 0 0 {name=p5 lab=seg5}
C {ipin.sym} -850 -350 0 0 {name=p6 lab=seg4}
C {ipin.sym} -850 -300 0 0 {name=p7 lab=seg3}
C {ipin.sym} -850 -250 0 0 {name=p8 lab=seg2}
C {ipin.sym} -850 -200 0 0 {name=p9 lab=seg1}
C {ipin.sym} -850 -150 0 0 {name=p10 lab=seg0}
C {ipin.sym} -850 -60 0 0 {name=p11 lab=fine7}
C {ipin.sym} -850 -10 0 0 {name=p12 lab=fine6}
C {ipin.sym} -850 40 0 0 {name=p13 lab=fine5}
C {ipin.sym} -850 90 0 0 {name=p14 lab=fine4}
C {ipin.sym} -850 140 0 0 {name=p15 lab=fine3}
C {ipin.sym} -850 190 0 0 {name=p16 lab=fine2}
C {ipin.sym} -850 240 0 0 {name=p17 lab=fine1}
C {ipin.sym} -850 290 0 0 {name=p18 lab=fine0}
C {opin.sym} 2700 -30 0 0 {name=p19 lab=trim_i}
C {opin.sym} 2700 370 0 0 {name=p20 lab=trim_q}
T {REFERENCE} -500 -960 0 0 0.4 0.4 {}
T {RTOP and RBOT set the window, 0.111 to 0.323 V at 1.2 V, where the
PMOS coupling varactors go from inversion towards depletion at every
corner; a divider of vdd moves it with the tank common mode} -500 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -660 0 0 {name=RTOP w=2u l=51.96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6.8 kohm: vhi = 0.323 V
at 1.2 V, 130 uA} 60 -730 0 0 0.2 0.2 {}
C {lab_wire.sym} -250 -580 0 0 {name=l1 lab=vhi}
C {sg13g2_pr/cap_cmim.sym} -500 -550 0 0 {name=CHI model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
T {3.7 pF: holds vhi
through a 16-code
step} -480 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -510 0 0 {name=RS[63:56] w=8.51u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -540 0 0 {name=l100 lab=vhi,tap[63:57]}
C {lab_pin.sym} 60 -480 0 1 {name=l101 lab=tap[63:57],tap[56]}
N 0 -540 -60 -540 {}
N 0 -480 60 -480 {}
C {sg13g2_pr/rppd.sym} 0 -430 0 0 {name=RS[55:48] w=9.7u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -460 0 0 {name=l102 lab=tap[56],tap[55:49]}
C {lab_pin.sym} 60 -400 0 1 {name=l103 lab=tap[55:49],tap[48]}
N 0 -460 -60 -460 {}
N 0 -400 60 -400 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=RS[47:40] w=10.57u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -380 0 0 {name=l104 lab=tap[48],tap[47:41]}
C {lab_pin.sym} 60 -320 0 1 {name=l105 lab=tap[47:41],tap[40]}
N 0 -380 -60 -380 {}
N 0 -320 60 -320 {}
C {sg13g2_pr/rppd.sym} 0 -270 0 0 {name=RS[39:32] w=11.01u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -300 0 0 {name=l106 lab=tap[40],tap[39:33]}
C {lab_pin.sym} 60 -240 0 1 {name=l107 lab=tap[39:33],tap[32]}
N 0 -300 -60 -300 {}
N 0 -240 60 -240 {}
C {sg13g2_pr/rppd.sym} 0 -190 0 0 {name=RS[31:24] w=11.01u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -220 0 0 {name=l108 lab=tap[32],tap[31:25]}
C {lab_pin.sym} 60 -160 0 1 {name=l109 lab=tap[31:25],tap[24]}
N 0 -220 -60 -220 {}
N 0 -160 60 -160 {}
C {sg13g2_pr/rppd.sym} 0 -110 0 0 {name=RS[23:16] w=10.57u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -140 0 0 {name=l110 lab=tap[24],tap[23:17]}
C {lab_pin.sym} 60 -80 0 1 {name=l111 lab=tap[23:17],tap[16]}
N 0 -140 -60 -140 {}
N 0 -80 60 -80 {}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=RS[15:8] w=9.7u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -60 0 0 {name=l112 lab=tap[16],tap[15:9]}
C {lab_pin.sym} 60 0 0 1 {name=l113 lab=tap[15:9],tap[8]}
N 0 -60 -60 -60 {}
N 0 0 60 0 {}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=RS[7:0] w=8.51u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 20 0 0 {name=l114 lab=tap[8],tap[7:1]}
C {lab_pin.sym} 60 80 0 1 {name=l115 lab=tap[7:1],vlo}
N 0 20 -60 20 {}
N 0 80 60 80 {}
T {64 units graded by width, eight to a segment, so that the phase step
is even over the codes; 22.9 to 29.6 ohm, 0.89 to 1.16 LSB
of the string. With vhi and vlo held the middle tap sees
the most, 0.4 kohm} 300 -620 0 0 0.2 0.2 {}
T {w 8.51 um, 29.6 ohm: the varactor curve is
flattest at the ends of the window} 300 -520 0 0 0.2 0.2 {}
T {w 9.70 um, 26.0 ohm} 300 -440 0 0 0.2 0.2 {}
T {w 10.57 um, 23.8 ohm} 300 -360 0 0 0.2 0.2 {}
T {w 11.01 um, 22.9 ohm: steepest at mid code} 300 -280 0 0 0.2 0.2 {}
T {as the upper half, mirrored} 300 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 300 -230 0 0 {name=l3 lab=tap[63:1],vlo}
C {lab_wire.sym} -60 170 0 0 {name=l4 lab=vlo}
C {sg13g2_pr/cap_cmim.sym} -130 200 0 0 {name=CLO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
T {3.7 pF: as CHI} -110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RBOT w=2u l=6.31u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.85 kohm: vlo = 0.111 V} 60 150 0 0 0.2 0.2 {}
T {I SIDE, TAP(CODE), CODE = 8 SEG + FINE} 900 -520 0 0 0.4 0.4 {}
T {segment switch 8s + f, gated by seg s, joins tap 8s + f to fine line f} 900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MSI[63:0] w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -200 0 1 {name=l5 lab=vss}
T {10 um: least overdrive 0.30 V, at vhi at ss_cold;
the output stays under 0.5 kohm at 100 MHz} 1440 -340 0 0 0.2 0.2 {}
C {lab_wire.sym} 1700 -130 0 0 {name=l6 lab=fine_i[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MFI[7:0] w=24u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -100 0 0 {name=l7 lab=fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {lab_pin.sym} 2220 -100 0 1 {name=l8 lab=vss}
T {24 um, 0.17 kohm: eight of these against 64
segment switches, so width here costs little} 2140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CWI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 30 0 0 {name=l9 lab=vss}
T {estimated wire
to qvco_core} 2540 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 0 0 0 {name=l10 lab=seg7*8,seg6*8,seg5*8,seg4*8,seg3*8,seg2*8,seg1*8,seg0*8}
T {Q SIDE, TAP(64 - CODE)} 900 120 0 0 0.4 0.4 {}
T {segment switch 8s + f, gated by seg s, joins tap 64 - 8s - f to fine line f} 900 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 130 0 1 {name=l11 lab=tap[1:63],vhi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MSQ[63:0] w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 200 0 1 {name=l12 lab=vss}
T {as MSI} 1440 300 0 0 0.2 0.2 {}
C {lab_wire.sym} 1700 270 0 0 {name=l13 lab=fine_q[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MFQ[7:0] w=24u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 300 0 0 {name=l14 lab=fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {lab_pin.sym} 2220 300 0 1 {name=l15 lab=vss}
T {as MFI} 2140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 400 0 0 {name=CWQ model=cparasitic C=20f spiceprefix=X}
T {estimated wire
to qvco_core} 2540 420 0 0 0.2 0.2 {}
N -850 -760 0 -760 {}
N 0 -760 0 -690 {}
N -850 520 -500 520 {}
N -500 520 -130 520 {}
N -130 520 0 520 {}
N 0 520 2500 520 {}
N 0 -630 0 -580 {}
N 0 -580 -250 -580 {}
N -250 -580 -500 -580 {}
N -500 -520 -500 520 {}
N 300 -230 1420 -230 {}
N 0 170 -60 170 {}
N -60 170 -130 170 {}
N -130 230 -130 520 {}
N 0 230 0 520 {}
N 1420 -200 1520 -200 {}
N 1420 -170 1420 -130 {}
N 1420 -130 1700 -130 {}
N 1700 -130 2120 -130 {}
N 2080 -100 2020 -100 {}
N 2120 -100 2220 -100 {}
N 2120 -70 2120 -30 {}
N 2120 -30 2500 -30 {}
N 2500 -30 2700 -30 {}
N 1380 -200 1320 -200 {}
N 1320 -200 1320 0 {}
N 1320 0 1320 200 {}
N 1320 200 1380 200 {}
N 1420 170 1420 130 {}
N 1420 200 1520 200 {}
N 1420 230 1420 270 {}
N 1420 270 1700 270 {}
N 1700 270 2120 270 {}
N 2080 300 2020 300 {}
N 2120 300 2220 300 {}
N 2120 330 2120 370 {}
N 2120 370 2500 370 {}
N 2500 370 2700 370 {}
N 2500 430 2500 520 {}

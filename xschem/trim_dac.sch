v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -700 0 0 {name=p3 lab=seg7}
C {ipin.sym} -500 -660 0 0 {name=p4 lab=seg6}
C {ipin.sym} -500 -620 0 0 {name=p5 lab=seg5}
C {ipin.sym} -500 -580 0 0 {name=p6 lab=seg4}
C {ipin.sym} -500 -540 0 0 {name=p7 lab=seg3}
C {ipin.sym} -500 -500 0 0 {name=p8 lab=seg2}
C {ipin.sym} -500 -460 0 0 {name=p9 lab=seg1}
C {ipin.sym} -500 -420 0 0 {name=p10 lab=seg0}
C {ipin.sym} -500 -380 0 0 {name=p11 lab=fine7}
C {ipin.sym} -500 -340 0 0 {name=p12 lab=fine6}
C {ipin.sym} -500 -300 0 0 {name=p13 lab=fine5}
C {ipin.sym} -500 -260 0 0 {name=p14 lab=fine4}
C {ipin.sym} -500 -220 0 0 {name=p15 lab=fine3}
C {ipin.sym} -500 -180 0 0 {name=p16 lab=fine2}
C {ipin.sym} -500 -140 0 0 {name=p17 lab=fine1}
C {ipin.sym} -500 -100 0 0 {name=p18 lab=fine0}
C {opin.sym} 2600 -330 0 0 {name=p19 lab=trim_i}
C {opin.sym} 2400 170 0 0 {name=p20 lab=trim_q}
T {REFERENCE} -100 -900 0 0 0.4 0.4 {}
T {RTOP and RBOT set the window, 0.086 to 0.348 V at 1.2 V, where the
PMOS coupling varactors go from inversion towards depletion at every
corner; a divider of vdd moves it with the tank common mode} -100 -860 0 0 0.15 0.15 {}
N -200 -760 0 -760 {}
N 0 -760 0 -690 {}
C {sg13g2_pr/rppd.sym} 0 -660 0 0 {name=RTOP w=2u l=50.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6.6 kohm: vhi = 0.348 V at 1.2 V, 130 uA} 40 -760 0 0 0.15 0.15 {}
N 0 -630 0 -580 {}
C {lab_pin.sym} 0 -580 0 0 {name=l1 lab=vhi}
N 0 -580 700 -580 {}
C {sg13g2_pr/cap_cmim.sym} 700 -550 0 0 {name=CHI model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 700 -520 700 360 {}
T {3.7 pF: holds vhi within 2 LSB
through a 16-code step} 740 -620 0 0 0.15 0.15 {}
N 0 -330 0 -370 {}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=vhi,tap[63:1]}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RS[63:0] w=8u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -270 0 -230 {}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=tap[63:1],vlo}
T {64 units of 31 ohm: with vhi and vlo held,
the middle tap sees the most, 0.5 kohm} 40 -400 0 0 0.15 0.15 {}
N 0 70 0 30 {}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vlo}
N 0 30 450 30 {}
C {sg13g2_pr/cap_cmim.sym} 450 60 0 0 {name=CLO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 450 90 450 360 {}
T {3.7 pF: as CHI} 490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RBOT w=2u l=4.85u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.65 kohm: vlo = 0.086 V} 40 170 0 0 0.15 0.15 {}
N 0 130 0 360 {}
N -200 360 2500 360 {}
T {I SIDE, TAP(CODE), CODE = 8 SEG + FINE} 900 -900 0 0 0.4 0.4 {}
T {segment switch 8s + f, gated by seg s, joins tap 8s + f to fine line f} 900 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MSI[63:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -430 1420 -470 {}
C {lab_pin.sym} 1420 -470 0 1 {name=l5 lab=tap[63:1],vlo}
N 1380 -400 1320 -400 {}
C {lab_pin.sym} 1320 -400 0 0 {name=l6 lab=seg7*8,seg6*8,seg5*8,seg4*8,seg3*8,seg2*8,seg1*8,seg0*8}
N 1420 -370 1420 -330 {}
C {lab_pin.sym} 1420 -330 0 1 {name=l7 lab=8*fine_i[7:0]}
C {lab_pin.sym} 1420 -400 0 1 {name=l8 lab=vss}
T {10 um: least overdrive 0.30 V, at vhi at ss_cold;
the output stays under 0.5 kohm at 100 MHz} 1440 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MFI[7:0] l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -430 2120 -470 {}
C {lab_pin.sym} 2120 -470 0 1 {name=l9 lab=fine_i[7:0]}
N 2080 -400 2020 -400 {}
C {lab_pin.sym} 2020 -400 0 0 {name=l10 lab=fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {lab_pin.sym} 2120 -400 0 1 {name=l11 lab=vss}
T {24 um, 0.17 kohm: eight of these against 64
segment switches, so width here costs little} 2140 -560 0 0 0.15 0.15 {}
N 2120 -370 2120 -330 {}
N 2120 -330 2600 -330 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -300 0 0 {name=CWI model=cparasitic C=20f spiceprefix=X}
N 2500 -270 2500 360 {}
T {estimated wire to qvco_core} 2540 -280 0 0 0.15 0.15 {}
T {Q SIDE, TAP(64 - CODE)} 900 -140 0 0 0.4 0.4 {}
T {segment switch 8s + f, gated by seg s, joins tap 64 - 8s - f to fine line f} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MSQ[63:0] l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 70 1420 30 {}
C {lab_pin.sym} 1420 30 0 1 {name=l12 lab=tap[1:63],vhi}
N 1380 100 1320 100 {}
C {lab_pin.sym} 1320 100 0 0 {name=l13 lab=seg7*8,seg6*8,seg5*8,seg4*8,seg3*8,seg2*8,seg1*8,seg0*8}
N 1420 130 1420 170 {}
C {lab_pin.sym} 1420 170 0 1 {name=l14 lab=8*fine_q[7:0]}
C {lab_pin.sym} 1420 100 0 1 {name=l15 lab=vss}
T {as MSI} 1440 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MFQ[7:0] l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 70 2120 30 {}
C {lab_pin.sym} 2120 30 0 1 {name=l16 lab=fine_q[7:0]}
N 2080 100 2020 100 {}
C {lab_pin.sym} 2020 100 0 0 {name=l17 lab=fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {lab_pin.sym} 2120 100 0 1 {name=l18 lab=vss}
T {as MFI} 2140 -40 0 0 0.15 0.15 {}
N 2120 130 2120 170 {}
N 2120 170 2400 170 {}
C {sg13g2_pr/cap_cpara.sym} 2300 200 0 0 {name=CWQ model=cparasitic C=20f spiceprefix=X}
N 2300 230 2300 360 {}
T {estimated wire to qvco_core} 2340 220 0 0 0.15 0.15 {}

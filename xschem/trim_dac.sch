v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=code5}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=code4}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 -550 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=code1}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=code0}
C {opin.sym} -400 -460 0 0 {name=p9 lab=trim_i}
C {opin.sym} -400 -430 0 0 {name=p10 lab=trim_q}
T {trim_dac: two R-2R ladders between vlo (0.05 V) and vhi (0.35 V) switched by NMOS only.
trim_i = vlo + (vhi - vlo) * code / 64 (termination to vlo);
trim_q = vlo + (vhi - vlo) * (64 - code) / 64 (complement bits, termination to vhi),
so both outputs are 0.2 V at code 32. Each output is a 5 kohm source at every code.} -400 -350 0 0 0.3 0.3 {}
T {REFERENCE} -400 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREFT w=4u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vhi}
T {860 ohm: 1 mA divider; vhi is a 0.25 kohm source against
the 10 kohm legs, so steps run 0.44 to 1.94 LSB (DC sweep at tt)} 50 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RREFM w=4u l=4.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l3 lab=vhi}
C {lab_pin.sym} 900 30 0 1 {name=l4 lab=vlo}
T {300 ohm: 0.3 V full scale} 950 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RREFB w=8u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l5 lab=vlo}
C {lab_pin.sym} 1800 30 0 1 {name=l6 lab=vss}
T {50 ohm: vlo at 0.05 V keeps the varactor centre nodes off 0 V} 1850 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=CHI model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l7 lab=vhi}
C {lab_pin.sym} 2700 30 0 1 {name=l8 lab=vss}
T {about 2 pF: holds vhi while switches change} 2750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CLO model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l9 lab=vlo}
C {lab_pin.sym} 3600 30 0 1 {name=l10 lab=vss}
T {about 2 pF: holds vlo} 3650 -60 0 0 0.15 0.15 {}
T {BIT COMPLEMENTS} -400 310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=code0}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=bit0_n}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=vdd}
T {drives two 16 um switch gates (60 fF) in under 100 ps} 50 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MB0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l15 lab=bit0_n}
C {lab_pin.sym} 880 400 0 0 {name=l16 lab=code0}
C {lab_pin.sym} 920 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l18 lab=vss}
T {half the PMOS for equal edges} 950 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l20 lab=code1}
C {lab_pin.sym} 1820 430 0 1 {name=l21 lab=bit1_n}
C {lab_pin.sym} 1820 400 0 1 {name=l22 lab=vdd}
T {as bit 0} 1850 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l23 lab=bit1_n}
C {lab_pin.sym} 2680 400 0 0 {name=l24 lab=code1}
C {lab_pin.sym} 2720 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l26 lab=vss}
T {as bit 0} 2750 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3580 400 0 0 {name=l28 lab=code2}
C {lab_pin.sym} 3620 430 0 1 {name=l29 lab=bit2_n}
C {lab_pin.sym} 3620 400 0 1 {name=l30 lab=vdd}
T {as bit 0} 3650 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l31 lab=bit2_n}
C {lab_pin.sym} 4480 400 0 0 {name=l32 lab=code2}
C {lab_pin.sym} 4520 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 4520 400 0 1 {name=l34 lab=vss}
T {as bit 0} 4550 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 620 0 0 {name=l36 lab=code3}
C {lab_pin.sym} 20 650 0 1 {name=l37 lab=bit3_n}
C {lab_pin.sym} 20 620 0 1 {name=l38 lab=vdd}
T {as bit 0} 50 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l39 lab=bit3_n}
C {lab_pin.sym} 880 620 0 0 {name=l40 lab=code3}
C {lab_pin.sym} 920 650 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 920 620 0 1 {name=l42 lab=vss}
T {as bit 0} 950 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 620 0 0 {name=MB4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1780 620 0 0 {name=l44 lab=code4}
C {lab_pin.sym} 1820 650 0 1 {name=l45 lab=bit4_n}
C {lab_pin.sym} 1820 620 0 1 {name=l46 lab=vdd}
T {as bit 0} 1850 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 620 0 0 {name=MB4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 590 0 1 {name=l47 lab=bit4_n}
C {lab_pin.sym} 2680 620 0 0 {name=l48 lab=code4}
C {lab_pin.sym} 2720 650 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2720 620 0 1 {name=l50 lab=vss}
T {as bit 0} 2750 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 620 0 0 {name=MB5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 590 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3580 620 0 0 {name=l52 lab=code5}
C {lab_pin.sym} 3620 650 0 1 {name=l53 lab=bit5_n}
C {lab_pin.sym} 3620 620 0 1 {name=l54 lab=vdd}
T {as bit 0} 3650 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 620 0 0 {name=MB5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 590 0 1 {name=l55 lab=bit5_n}
C {lab_pin.sym} 4480 620 0 0 {name=l56 lab=code5}
C {lab_pin.sym} 4520 650 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 4520 620 0 1 {name=l58 lab=vss}
T {as bit 0} 4550 560 0 0 0.15 0.15 {}
T {I LADDER, TAP(CODE)} -400 810 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RIS1 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l59 lab=ni0}
C {lab_pin.sym} 0 930 0 1 {name=l60 lab=ni1}
T {R, 5 kohm: the output resistance at every code, so a 16-code
step settles with the centre-node feeds in about 5 ns} 50 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=RIS2 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 1 {name=l61 lab=ni1}
C {lab_pin.sym} 900 930 0 1 {name=l62 lab=ni2}
T {R} 950 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=RIS3 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 1 {name=l63 lab=ni2}
C {lab_pin.sym} 1800 930 0 1 {name=l64 lab=ni3}
T {R} 1850 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 900 0 0 {name=RIS4 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 870 0 1 {name=l65 lab=ni3}
C {lab_pin.sym} 2700 930 0 1 {name=l66 lab=ni4}
T {R} 2750 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3600 900 0 0 {name=RIS5 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 870 0 1 {name=l67 lab=ni4}
C {lab_pin.sym} 3600 930 0 1 {name=l68 lab=trim_i}
T {R} 3650 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 900 0 0 {name=RIT w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 870 0 1 {name=l69 lab=ni0}
C {lab_pin.sym} 4500 930 0 1 {name=l70 lab=lit}
T {2R termination, 10 kohm (length doubled plus the end resistance)} 4550 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RIL0 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l71 lab=ni0}
C {lab_pin.sym} 0 1230 0 1 {name=l72 lab=li0}
T {2R leg of bit 0, 10 kohm} 50 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RIL1 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 1 {name=l73 lab=ni1}
C {lab_pin.sym} 900 1230 0 1 {name=l74 lab=li1}
T {2R leg of bit 1} 950 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RIL2 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l75 lab=ni2}
C {lab_pin.sym} 1800 1230 0 1 {name=l76 lab=li2}
T {2R leg of bit 2} 1850 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 1200 0 0 {name=RIL3 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 1170 0 1 {name=l77 lab=ni3}
C {lab_pin.sym} 2700 1230 0 1 {name=l78 lab=li3}
T {2R leg of bit 3} 2750 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3600 1200 0 0 {name=RIL4 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1170 0 1 {name=l79 lab=ni4}
C {lab_pin.sym} 3600 1230 0 1 {name=l80 lab=li4}
T {2R leg of bit 4} 3650 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 1200 0 0 {name=RIL5 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 1170 0 1 {name=l81 lab=trim_i}
C {lab_pin.sym} 4500 1230 0 1 {name=l82 lab=li5}
T {2R leg of bit 5} 4550 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MIH0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l83 lab=li0}
C {lab_pin.sym} -20 1500 0 0 {name=l84 lab=code0}
C {lab_pin.sym} 20 1530 0 1 {name=l85 lab=vhi}
C {lab_pin.sym} 20 1500 0 1 {name=l86 lab=vss}
T {16 um: 0.1 kohm at ss_cold passing 0.35 V, 1% of 2R} 50 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MIL0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l87 lab=li0}
C {lab_pin.sym} -20 1800 0 0 {name=l88 lab=bit0_n}
C {lab_pin.sym} 20 1830 0 1 {name=l89 lab=vlo}
C {lab_pin.sym} 20 1800 0 1 {name=l90 lab=vss}
T {16 um: same switch to vlo, 0.05 kohm} 50 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MIH1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l91 lab=li1}
C {lab_pin.sym} 880 1500 0 0 {name=l92 lab=code1}
C {lab_pin.sym} 920 1530 0 1 {name=l93 lab=vhi}
C {lab_pin.sym} 920 1500 0 1 {name=l94 lab=vss}
T {to vhi} 950 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MIL1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l95 lab=li1}
C {lab_pin.sym} 880 1800 0 0 {name=l96 lab=bit1_n}
C {lab_pin.sym} 920 1830 0 1 {name=l97 lab=vlo}
C {lab_pin.sym} 920 1800 0 1 {name=l98 lab=vss}
T {to vlo} 950 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MIH2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l99 lab=li2}
C {lab_pin.sym} 1780 1500 0 0 {name=l100 lab=code2}
C {lab_pin.sym} 1820 1530 0 1 {name=l101 lab=vhi}
C {lab_pin.sym} 1820 1500 0 1 {name=l102 lab=vss}
T {to vhi} 1850 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MIL2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l103 lab=li2}
C {lab_pin.sym} 1780 1800 0 0 {name=l104 lab=bit2_n}
C {lab_pin.sym} 1820 1830 0 1 {name=l105 lab=vlo}
C {lab_pin.sym} 1820 1800 0 1 {name=l106 lab=vss}
T {to vlo} 1850 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1500 0 0 {name=MIH3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l107 lab=li3}
C {lab_pin.sym} 2680 1500 0 0 {name=l108 lab=code3}
C {lab_pin.sym} 2720 1530 0 1 {name=l109 lab=vhi}
C {lab_pin.sym} 2720 1500 0 1 {name=l110 lab=vss}
T {to vhi} 2750 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1800 0 0 {name=MIL3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1770 0 1 {name=l111 lab=li3}
C {lab_pin.sym} 2680 1800 0 0 {name=l112 lab=bit3_n}
C {lab_pin.sym} 2720 1830 0 1 {name=l113 lab=vlo}
C {lab_pin.sym} 2720 1800 0 1 {name=l114 lab=vss}
T {to vlo} 2750 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=MIH4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=l115 lab=li4}
C {lab_pin.sym} 3580 1500 0 0 {name=l116 lab=code4}
C {lab_pin.sym} 3620 1530 0 1 {name=l117 lab=vhi}
C {lab_pin.sym} 3620 1500 0 1 {name=l118 lab=vss}
T {to vhi} 3650 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1800 0 0 {name=MIL4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 1 {name=l119 lab=li4}
C {lab_pin.sym} 3580 1800 0 0 {name=l120 lab=bit4_n}
C {lab_pin.sym} 3620 1830 0 1 {name=l121 lab=vlo}
C {lab_pin.sym} 3620 1800 0 1 {name=l122 lab=vss}
T {to vlo} 3650 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1500 0 0 {name=MIH5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1470 0 1 {name=l123 lab=li5}
C {lab_pin.sym} 4480 1500 0 0 {name=l124 lab=code5}
C {lab_pin.sym} 4520 1530 0 1 {name=l125 lab=vhi}
C {lab_pin.sym} 4520 1500 0 1 {name=l126 lab=vss}
T {to vhi} 4550 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1800 0 0 {name=MIL5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1770 0 1 {name=l127 lab=li5}
C {lab_pin.sym} 4480 1800 0 0 {name=l128 lab=bit5_n}
C {lab_pin.sym} 4520 1830 0 1 {name=l129 lab=vlo}
C {lab_pin.sym} 4520 1800 0 1 {name=l130 lab=vss}
T {to vlo} 4550 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1500 0 0 {name=MIT l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1470 0 1 {name=l131 lab=lit}
C {lab_pin.sym} 5380 1500 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 5420 1530 0 1 {name=l133 lab=vlo}
C {lab_pin.sym} 5420 1500 0 1 {name=l134 lab=vss}
T {always on: the termination sees the same switch as each leg} 5450 1440 0 0 0.15 0.15 {}
T {Q LADDER, TAP(64 - CODE)} -400 2210 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=RQS1 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2270 0 1 {name=l135 lab=nq0}
C {lab_pin.sym} 0 2330 0 1 {name=l136 lab=nq1}
T {R, 5 kohm: the output resistance at every code, so a 16-code
step settles with the centre-node feeds in about 5 ns} 50 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 2300 0 0 {name=RQS2 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2270 0 1 {name=l137 lab=nq1}
C {lab_pin.sym} 900 2330 0 1 {name=l138 lab=nq2}
T {R} 950 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2300 0 0 {name=RQS3 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2270 0 1 {name=l139 lab=nq2}
C {lab_pin.sym} 1800 2330 0 1 {name=l140 lab=nq3}
T {R} 1850 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 2300 0 0 {name=RQS4 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2270 0 1 {name=l141 lab=nq3}
C {lab_pin.sym} 2700 2330 0 1 {name=l142 lab=nq4}
T {R} 2750 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3600 2300 0 0 {name=RQS5 w=1u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2270 0 1 {name=l143 lab=nq4}
C {lab_pin.sym} 3600 2330 0 1 {name=l144 lab=trim_q}
T {R} 3650 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 2300 0 0 {name=RQT w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 2270 0 1 {name=l145 lab=nq0}
C {lab_pin.sym} 4500 2330 0 1 {name=l146 lab=lqt}
T {2R termination, 10 kohm (length doubled plus the end resistance)} 4550 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RQL0 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l147 lab=nq0}
C {lab_pin.sym} 0 2630 0 1 {name=l148 lab=lq0}
T {2R leg of bit 0, 10 kohm} 50 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 2600 0 0 {name=RQL1 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2570 0 1 {name=l149 lab=nq1}
C {lab_pin.sym} 900 2630 0 1 {name=l150 lab=lq1}
T {2R leg of bit 1} 950 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2600 0 0 {name=RQL2 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2570 0 1 {name=l151 lab=nq2}
C {lab_pin.sym} 1800 2630 0 1 {name=l152 lab=lq2}
T {2R leg of bit 2} 1850 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 2600 0 0 {name=RQL3 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 2570 0 1 {name=l153 lab=nq3}
C {lab_pin.sym} 2700 2630 0 1 {name=l154 lab=lq3}
T {2R leg of bit 3} 2750 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3600 2600 0 0 {name=RQL4 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2570 0 1 {name=l155 lab=nq4}
C {lab_pin.sym} 3600 2630 0 1 {name=l156 lab=lq4}
T {2R leg of bit 4} 3650 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 2600 0 0 {name=RQL5 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 2570 0 1 {name=l157 lab=trim_q}
C {lab_pin.sym} 4500 2630 0 1 {name=l158 lab=lq5}
T {2R leg of bit 5} 4550 2540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=MQH0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l159 lab=lq0}
C {lab_pin.sym} -20 2900 0 0 {name=l160 lab=bit0_n}
C {lab_pin.sym} 20 2930 0 1 {name=l161 lab=vhi}
C {lab_pin.sym} 20 2900 0 1 {name=l162 lab=vss}
T {16 um: 0.1 kohm at ss_cold passing 0.35 V, 1% of 2R} 50 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MQL0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l163 lab=lq0}
C {lab_pin.sym} -20 3200 0 0 {name=l164 lab=code0}
C {lab_pin.sym} 20 3230 0 1 {name=l165 lab=vlo}
C {lab_pin.sym} 20 3200 0 1 {name=l166 lab=vss}
T {16 um: same switch to vlo, 0.05 kohm} 50 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2900 0 0 {name=MQH1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2870 0 1 {name=l167 lab=lq1}
C {lab_pin.sym} 880 2900 0 0 {name=l168 lab=bit1_n}
C {lab_pin.sym} 920 2930 0 1 {name=l169 lab=vhi}
C {lab_pin.sym} 920 2900 0 1 {name=l170 lab=vss}
T {to vhi} 950 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MQL1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l171 lab=lq1}
C {lab_pin.sym} 880 3200 0 0 {name=l172 lab=code1}
C {lab_pin.sym} 920 3230 0 1 {name=l173 lab=vlo}
C {lab_pin.sym} 920 3200 0 1 {name=l174 lab=vss}
T {to vlo} 950 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2900 0 0 {name=MQH2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2870 0 1 {name=l175 lab=lq2}
C {lab_pin.sym} 1780 2900 0 0 {name=l176 lab=bit2_n}
C {lab_pin.sym} 1820 2930 0 1 {name=l177 lab=vhi}
C {lab_pin.sym} 1820 2900 0 1 {name=l178 lab=vss}
T {to vhi} 1850 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=MQL2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=l179 lab=lq2}
C {lab_pin.sym} 1780 3200 0 0 {name=l180 lab=code2}
C {lab_pin.sym} 1820 3230 0 1 {name=l181 lab=vlo}
C {lab_pin.sym} 1820 3200 0 1 {name=l182 lab=vss}
T {to vlo} 1850 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2900 0 0 {name=MQH3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2870 0 1 {name=l183 lab=lq3}
C {lab_pin.sym} 2680 2900 0 0 {name=l184 lab=bit3_n}
C {lab_pin.sym} 2720 2930 0 1 {name=l185 lab=vhi}
C {lab_pin.sym} 2720 2900 0 1 {name=l186 lab=vss}
T {to vhi} 2750 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3200 0 0 {name=MQL3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3170 0 1 {name=l187 lab=lq3}
C {lab_pin.sym} 2680 3200 0 0 {name=l188 lab=code3}
C {lab_pin.sym} 2720 3230 0 1 {name=l189 lab=vlo}
C {lab_pin.sym} 2720 3200 0 1 {name=l190 lab=vss}
T {to vlo} 2750 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2900 0 0 {name=MQH4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2870 0 1 {name=l191 lab=lq4}
C {lab_pin.sym} 3580 2900 0 0 {name=l192 lab=bit4_n}
C {lab_pin.sym} 3620 2930 0 1 {name=l193 lab=vhi}
C {lab_pin.sym} 3620 2900 0 1 {name=l194 lab=vss}
T {to vhi} 3650 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3200 0 0 {name=MQL4 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3170 0 1 {name=l195 lab=lq4}
C {lab_pin.sym} 3580 3200 0 0 {name=l196 lab=code4}
C {lab_pin.sym} 3620 3230 0 1 {name=l197 lab=vlo}
C {lab_pin.sym} 3620 3200 0 1 {name=l198 lab=vss}
T {to vlo} 3650 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2900 0 0 {name=MQH5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 2870 0 1 {name=l199 lab=lq5}
C {lab_pin.sym} 4480 2900 0 0 {name=l200 lab=bit5_n}
C {lab_pin.sym} 4520 2930 0 1 {name=l201 lab=vhi}
C {lab_pin.sym} 4520 2900 0 1 {name=l202 lab=vss}
T {to vhi} 4550 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 3200 0 0 {name=MQL5 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 3170 0 1 {name=l203 lab=lq5}
C {lab_pin.sym} 4480 3200 0 0 {name=l204 lab=code5}
C {lab_pin.sym} 4520 3230 0 1 {name=l205 lab=vlo}
C {lab_pin.sym} 4520 3200 0 1 {name=l206 lab=vss}
T {to vlo} 4550 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2900 0 0 {name=MQT l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 2870 0 1 {name=l207 lab=lqt}
C {lab_pin.sym} 5380 2900 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 5420 2930 0 1 {name=l209 lab=vhi}
C {lab_pin.sym} 5420 2900 0 1 {name=l210 lab=vss}
T {always on: the termination sees the same switch as each leg} 5450 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3800 0 0 {name=CWI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3770 0 1 {name=l211 lab=trim_i}
C {lab_pin.sym} 0 3830 0 1 {name=l212 lab=vss}
T {estimated wire to qvco_core} 50 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 3800 0 0 {name=CWQ model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 3770 0 1 {name=l213 lab=trim_q}
C {lab_pin.sym} 900 3830 0 1 {name=l214 lab=vss}
T {estimated wire to qvco_core} 950 3740 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 540 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 180 0 0 {name=p3 lab=en}
C {opin.sym} 3600 1980 0 0 {name=p4 lab=bias_ok}
C {opin.sym} 2010 1160 0 0 {name=p5 lab=nb_core}
C {opin.sym} 2450 1160 0 0 {name=p6 lab=nb_buf}
C {opin.sym} 3760 1160 0 0 {name=p7 lab=pb_load}
C {opin.sym} 4200 1160 0 0 {name=p8 lab=pb_pre}
C {opin.sym} 2890 1160 0 0 {name=p9 lab=vcpl}
C {opin.sym} 200 2180 0 0 {name=p10 lab=vbuf}
C {opin.sym} 1020 2140 0 0 {name=p11 lab=vdet}
N -300 0 20 0 {lab=vdd}
N 20 0 320 0 {lab=vdd}
N 320 0 720 0 {lab=vdd}
N 720 0 1020 0 {lab=vdd}
N 1020 0 1320 0 {lab=vdd}
N 1320 0 1520 0 {lab=vdd}
N 1520 0 1770 0 {lab=vdd}
N 1770 0 2070 0 {lab=vdd}
N 2070 0 2450 0 {lab=vdd}
N -300 540 20 540 {lab=vss}
N 20 540 320 540 {lab=vss}
N 320 540 600 540 {lab=vss}
N 600 540 720 540 {lab=vss}
N 720 540 1020 540 {lab=vss}
N 1020 540 1520 540 {lab=vss}
N 1520 540 1770 540 {lab=vss}
N 1770 540 2070 540 {lab=vss}
N 2070 540 2270 540 {lab=vss}
N 2270 540 2450 540 {lab=vss}
N 20 100 20 70 {lab=vdd}
N 20 260 20 290 {lab=vss}
N 20 70 20 0 {lab=vdd}
N 20 290 20 540 {lab=vss}
N -20 100 -20 180 {lab=en}
N -20 180 -20 260 {lab=en}
N 20 130 20 180 {lab=en_n}
N 20 180 20 230 {lab=en_n}
N -300 180 -20 180 {lab=en}
N 20 180 180 180 {lab=en_n}
N 180 100 180 180 {lab=en_n}
N 180 180 180 420 {lab=en_n}
N 320 100 320 70 {lab=vdd}
N 320 420 320 450 {lab=vss}
N 180 100 280 100 {lab=en_n}
N 180 420 280 420 {lab=en_n}
N 320 70 320 0 {lab=vdd}
N 320 450 320 540 {lab=vss}
N 320 130 320 180 {lab=hold}
N 320 180 320 270 {lab=hold}
N 320 330 320 390 {lab=drain}
N 320 180 600 180 {lab=hold}
N 600 180 600 210 {lab=hold}
N 600 270 600 540 {lab=vss}
N 720 100 720 70 {lab=vdd}
N 720 260 720 290 {lab=vss}
N 720 70 720 0 {lab=vdd}
N 720 290 720 540 {lab=vss}
N 680 100 680 180 {lab=hold}
N 680 180 680 260 {lab=hold}
N 720 130 720 180 {lab=off}
N 720 180 720 230 {lab=off}
N 600 180 680 180 {lab=hold}
N 1020 100 1020 70 {lab=vdd}
N 1020 260 1020 290 {lab=vss}
N 1020 70 1020 0 {lab=vdd}
N 1020 290 1020 540 {lab=vss}
N 980 100 980 180 {lab=off}
N 980 180 980 260 {lab=off}
N 1020 130 1020 180 {lab=on}
N 1020 180 1020 230 {lab=on}
N 720 180 850 180 {lab=off}
N 850 180 980 180 {lab=off}
N 850 180 850 240 {lab=off}
N 1320 100 1320 70 {lab=vdd}
N 1020 180 1200 180 {lab=on}
N 1200 180 1200 100 {lab=on}
N 1200 100 1280 100 {lab=on}
N 1520 100 1520 70 {lab=vdd}
N 1520 420 1520 450 {lab=vss}
N 1520 70 1520 0 {lab=vdd}
N 1320 70 1320 0 {lab=vdd}
N 1520 450 1520 540 {lab=vss}
N 1520 130 1520 180 {lab=idle}
N 1520 180 1520 200 {lab=idle}
N 1520 200 1520 390 {lab=idle}
N 1320 130 1320 200 {lab=idle}
N 1320 200 1520 200 {lab=idle}
N 1770 100 1770 70 {lab=vdd}
N 1770 260 1770 290 {lab=vss}
N 1770 70 1770 0 {lab=vdd}
N 1770 290 1770 540 {lab=vss}
N 1730 100 1730 180 {lab=idle}
N 1730 180 1730 260 {lab=idle}
N 1770 130 1770 180 {lab=idle_n}
N 1770 180 1770 230 {lab=idle_n}
N 1520 180 1730 180 {lab=idle}
N 2070 100 2070 70 {lab=vdd}
N 2070 420 2070 450 {lab=vss}
N 2270 420 2270 450 {lab=vss}
N 2070 70 2070 0 {lab=vdd}
N 2070 450 2070 540 {lab=vss}
N 2270 450 2270 540 {lab=vss}
N 2070 130 2070 230 {lab=kick_mid}
N 2070 290 2070 340 {lab=kick}
N 2070 340 2070 390 {lab=kick}
N 2070 340 2270 340 {lab=kick}
N 2270 340 2270 390 {lab=kick}
N 2270 340 2400 340 {lab=kick}
N 1770 180 1900 180 {lab=idle_n}
N 1900 180 1900 260 {lab=idle_n}
N 1900 260 1900 420 {lab=idle_n}
N 1900 420 2030 420 {lab=idle_n}
N 1900 260 2030 260 {lab=idle_n}
N -300 900 -20 900 {lab=vdd}
N -20 900 360 900 {lab=vdd}
N 360 900 580 900 {lab=vdd}
N 580 900 820 900 {lab=vdd}
N 820 900 980 900 {lab=vdd}
N 980 900 1220 900 {lab=vdd}
N 1220 900 1370 900 {lab=vdd}
N 1370 900 1770 900 {lab=vdd}
N 1770 900 2210 900 {lab=vdd}
N 2210 900 2650 900 {lab=vdd}
N 2650 900 3220 900 {lab=vdd}
N 3220 900 3520 900 {lab=vdd}
N 3520 900 3700 900 {lab=vdd}
N 3700 900 3960 900 {lab=vdd}
N 3960 900 4140 900 {lab=vdd}
N 4140 900 4300 900 {lab=vdd}
N -300 1440 -220 1440 {lab=vss}
N -220 1440 -20 1440 {lab=vss}
N -20 1440 360 1440 {lab=vss}
N 360 1440 820 1440 {lab=vss}
N 820 1440 960 1440 {lab=vss}
N 960 1440 1220 1440 {lab=vss}
N 1220 1440 1500 1440 {lab=vss}
N 1500 1440 1770 1440 {lab=vss}
N 1770 1440 1950 1440 {lab=vss}
N 1950 1440 2210 1440 {lab=vss}
N 2210 1440 2390 1440 {lab=vss}
N 2390 1440 2650 1440 {lab=vss}
N 2650 1440 2830 1440 {lab=vss}
N 2830 1440 3020 1440 {lab=vss}
N 3020 1440 3220 1440 {lab=vss}
N 3220 1440 3520 1440 {lab=vss}
N 3520 1440 3960 1440 {lab=vss}
N 3960 1440 4300 1440 {lab=vss}
N -20 1000 -20 970 {lab=vdd}
N 360 1000 360 970 {lab=vdd}
N -20 1160 -20 1190 {lab=vss}
N -20 970 -20 900 {lab=vdd}
N 360 970 360 900 {lab=vdd}
N -20 1190 -20 1440 {lab=vss}
N 360 1390 360 1440 {lab=vss}
N 20 1000 190 1000 {lab=pgate}
N 190 1000 280 1000 {lab=pgate}
N 280 1000 320 1000 {lab=pgate}
N 20 1160 60 1160 {lab=ngate}
N 60 1160 190 1160 {lab=ngate}
N 190 1160 320 1160 {lab=ngate}
N -20 1030 -20 1080 {lab=ngate}
N -20 1080 -20 1100 {lab=ngate}
N -20 1100 -20 1130 {lab=ngate}
N 360 1030 360 1080 {lab=pgate}
N 360 1080 360 1100 {lab=pgate}
N 360 1100 360 1130 {lab=pgate}
N 360 1190 360 1330 {lab=rtop}
N 360 1080 280 1080 {lab=pgate}
N 280 1080 280 1000 {lab=pgate}
N -20 1080 60 1080 {lab=ngate}
N 60 1080 60 1160 {lab=ngate}
N 190 1050 190 1000 {lab=pgate}
N 190 1110 190 1160 {lab=ngate}
N 580 1000 580 970 {lab=vdd}
N 580 970 580 900 {lab=vdd}
N 580 1030 580 1100 {lab=pgate}
N 580 1100 360 1100 {lab=pgate}
N -220 1320 -220 1350 {lab=vss}
N -220 1350 -220 1440 {lab=vss}
N -220 1290 -220 1100 {lab=ngate}
N -220 1100 -20 1100 {lab=ngate}
N 580 1100 700 1100 {lab=pgate}
N 700 1100 700 1000 {lab=pgate}
N 700 1000 780 1000 {lab=pgate}
N 820 1000 820 970 {lab=vdd}
N 820 1320 820 1350 {lab=vss}
N 820 970 820 900 {lab=vdd}
N 820 1350 820 1440 {lab=vss}
N 820 1030 820 1080 {lab=stack}
N 820 1080 820 1120 {lab=stack}
N 820 1120 820 1130 {lab=stack}
N 820 1080 760 1080 {lab=stack}
N 760 1080 760 1160 {lab=stack}
N 760 1160 780 1160 {lab=stack}
N 820 1190 820 1240 {lab=mid}
N 820 1240 820 1290 {lab=mid}
N 820 1240 760 1240 {lab=mid}
N 760 1240 760 1320 {lab=mid}
N 760 1320 780 1320 {lab=mid}
N 820 1120 960 1120 {lab=stack}
N 960 1120 980 1120 {lab=stack}
N 980 1120 1140 1120 {lab=stack}
N 1140 1120 1140 1160 {lab=stack}
N 1140 1160 1180 1160 {lab=stack}
N 980 970 980 900 {lab=vdd}
N 980 1030 980 1120 {lab=stack}
N 960 1320 960 1350 {lab=vss}
N 960 1350 960 1440 {lab=vss}
N 960 1290 960 1120 {lab=stack}
N 1220 1000 1220 970 {lab=vdd}
N 1220 970 1220 900 {lab=vdd}
N 1220 1390 1220 1440 {lab=vss}
N 1220 1030 1220 1080 {lab=qgate}
N 1220 1080 1220 1100 {lab=qgate}
N 1220 1100 1220 1130 {lab=qgate}
N 1220 1080 1160 1080 {lab=qgate}
N 1160 1080 1160 1000 {lab=qgate}
N 1160 1000 1180 1000 {lab=qgate}
N 1220 1190 1220 1330 {lab=xsrc}
N 1370 1000 1370 970 {lab=vdd}
N 1370 970 1370 900 {lab=vdd}
N 1500 1320 1500 1350 {lab=vss}
N 1500 1350 1500 1440 {lab=vss}
N 1220 1100 1370 1100 {lab=qgate}
N 1370 1100 1500 1100 {lab=qgate}
N 1500 1100 1600 1100 {lab=qgate}
N 1370 1030 1370 1100 {lab=qgate}
N 1500 1290 1500 1100 {lab=qgate}
N 1770 1000 1770 970 {lab=vdd}
N 1770 1320 1770 1350 {lab=vss}
N 1950 1320 1950 1350 {lab=vss}
N 1770 970 1770 900 {lab=vdd}
N 1770 1350 1770 1440 {lab=vss}
N 1950 1350 1950 1440 {lab=vss}
N 1770 1030 1770 1160 {lab=nb_core}
N 1770 1160 1770 1240 {lab=nb_core}
N 1770 1240 1770 1290 {lab=nb_core}
N 1770 1240 1710 1240 {lab=nb_core}
N 1710 1240 1710 1320 {lab=nb_core}
N 1710 1320 1730 1320 {lab=nb_core}
N 1770 1160 1950 1160 {lab=nb_core}
N 1950 1160 2010 1160 {lab=nb_core}
N 1950 1290 1950 1160 {lab=nb_core}
N 2210 1000 2210 970 {lab=vdd}
N 2210 1320 2210 1350 {lab=vss}
N 2390 1320 2390 1350 {lab=vss}
N 2210 970 2210 900 {lab=vdd}
N 2210 1350 2210 1440 {lab=vss}
N 2390 1350 2390 1440 {lab=vss}
N 2210 1030 2210 1160 {lab=nb_buf}
N 2210 1160 2210 1240 {lab=nb_buf}
N 2210 1240 2210 1290 {lab=nb_buf}
N 2210 1240 2150 1240 {lab=nb_buf}
N 2150 1240 2150 1320 {lab=nb_buf}
N 2150 1320 2170 1320 {lab=nb_buf}
N 2210 1160 2390 1160 {lab=nb_buf}
N 2390 1160 2450 1160 {lab=nb_buf}
N 2390 1290 2390 1160 {lab=nb_buf}
N 2650 1000 2650 970 {lab=vdd}
N 2650 1320 2650 1350 {lab=vss}
N 2830 1320 2830 1350 {lab=vss}
N 2650 970 2650 900 {lab=vdd}
N 2650 1350 2650 1440 {lab=vss}
N 2830 1350 2830 1440 {lab=vss}
N 2650 1030 2650 1160 {lab=vcpl}
N 2650 1160 2650 1240 {lab=vcpl}
N 2650 1240 2650 1290 {lab=vcpl}
N 2650 1240 2590 1240 {lab=vcpl}
N 2590 1240 2590 1320 {lab=vcpl}
N 2590 1320 2610 1320 {lab=vcpl}
N 2650 1160 2830 1160 {lab=vcpl}
N 2830 1160 2890 1160 {lab=vcpl}
N 2830 1290 2830 1160 {lab=vcpl}
N 3220 1000 3220 970 {lab=vdd}
N 3220 1320 3220 1350 {lab=vss}
N 3220 970 3220 900 {lab=vdd}
N 3220 1350 3220 1440 {lab=vss}
N 3220 1030 3220 1160 {lab=nmir}
N 3220 1160 3220 1240 {lab=nmir}
N 3220 1240 3220 1290 {lab=nmir}
N 3220 1240 3300 1240 {lab=nmir}
N 3300 1240 3300 1320 {lab=nmir}
N 3020 1320 3020 1350 {lab=vss}
N 3020 1350 3020 1440 {lab=vss}
N 3020 1290 3020 1160 {lab=nmir}
N 3020 1160 3220 1160 {lab=nmir}
N 3520 1320 3520 1350 {lab=vss}
N 3520 1000 3520 970 {lab=vdd}
N 3700 1000 3700 970 {lab=vdd}
N 3260 1320 3300 1320 {lab=nmir}
N 3300 1320 3480 1320 {lab=nmir}
N 3520 970 3520 900 {lab=vdd}
N 3700 970 3700 900 {lab=vdd}
N 3520 1350 3520 1440 {lab=vss}
N 3520 1030 3520 1080 {lab=pb_load}
N 3520 1080 3520 1160 {lab=pb_load}
N 3520 1160 3520 1290 {lab=pb_load}
N 3520 1080 3460 1080 {lab=pb_load}
N 3460 1080 3460 1000 {lab=pb_load}
N 3460 1000 3480 1000 {lab=pb_load}
N 3520 1160 3700 1160 {lab=pb_load}
N 3700 1160 3760 1160 {lab=pb_load}
N 3700 1030 3700 1160 {lab=pb_load}
N 3960 1320 3960 1350 {lab=vss}
N 3960 1000 3960 970 {lab=vdd}
N 4140 1000 4140 970 {lab=vdd}
N 3960 970 3960 900 {lab=vdd}
N 4140 970 4140 900 {lab=vdd}
N 3960 1350 3960 1440 {lab=vss}
N 3960 1030 3960 1080 {lab=pb_pre}
N 3960 1080 3960 1160 {lab=pb_pre}
N 3960 1160 3960 1290 {lab=pb_pre}
N 3960 1080 3900 1080 {lab=pb_pre}
N 3900 1080 3900 1000 {lab=pb_pre}
N 3900 1000 3920 1000 {lab=pb_pre}
N 3960 1160 4140 1160 {lab=pb_pre}
N 4140 1160 4200 1160 {lab=pb_pre}
N 4140 1030 4140 1160 {lab=pb_pre}
N -300 1800 20 1800 {lab=vdd}
N 20 1800 480 1800 {lab=vdd}
N 480 1800 780 1800 {lab=vdd}
N 780 1800 1320 1800 {lab=vdd}
N 1320 1800 1520 1800 {lab=vdd}
N 1520 1800 1720 1800 {lab=vdd}
N 1720 1800 1920 1800 {lab=vdd}
N 1920 1800 2170 1800 {lab=vdd}
N 2170 1800 2370 1800 {lab=vdd}
N 2370 1800 2670 1800 {lab=vdd}
N 2670 1800 3120 1800 {lab=vdd}
N 3120 1800 3370 1800 {lab=vdd}
N 3370 1800 3650 1800 {lab=vdd}
N -300 2340 20 2340 {lab=vss}
N 20 2340 320 2340 {lab=vss}
N 320 2340 480 2340 {lab=vss}
N 480 2340 780 2340 {lab=vss}
N 780 2340 960 2340 {lab=vss}
N 960 2340 1320 2340 {lab=vss}
N 1320 2340 1720 2340 {lab=vss}
N 1720 2340 1920 2340 {lab=vss}
N 1920 2340 2170 2340 {lab=vss}
N 2170 2340 2370 2340 {lab=vss}
N 2370 2340 2670 2340 {lab=vss}
N 2670 2340 2900 2340 {lab=vss}
N 2900 2340 3120 2340 {lab=vss}
N 3120 2340 3370 2340 {lab=vss}
N 3370 2340 3650 2340 {lab=vss}
N 20 1900 20 1870 {lab=vdd}
N 20 1870 20 1800 {lab=vdd}
N 20 2290 20 2340 {lab=vss}
N 20 1930 20 2070 {lab=vbuf_top}
N 20 2130 20 2180 {lab=vbuf}
N 20 2180 20 2230 {lab=vbuf}
N 20 2180 200 2180 {lab=vbuf}
N 480 1900 480 1870 {lab=vdd}
N 480 1870 480 1800 {lab=vdd}
N 480 2290 480 2340 {lab=vss}
N 480 1930 480 1980 {lab=det_gate}
N 480 1980 480 2000 {lab=det_gate}
N 480 2000 480 2030 {lab=det_gate}
N 480 1980 560 1980 {lab=det_gate}
N 560 1980 560 2060 {lab=det_gate}
N 480 2090 480 2230 {lab=det_ref}
N 780 2220 780 2250 {lab=vss}
N 780 2030 780 1800 {lab=vdd}
N 780 2250 780 2340 {lab=vss}
N 520 2060 560 2060 {lab=det_gate}
N 560 2060 740 2060 {lab=det_gate}
N 780 2090 780 2140 {lab=vdet}
N 780 2140 780 2190 {lab=vdet}
N 780 2140 960 2140 {lab=vdet}
N 960 2140 1020 2140 {lab=vdet}
N 960 2220 960 2250 {lab=vss}
N 960 2250 960 2340 {lab=vss}
N 960 2190 960 2140 {lab=vdet}
N 320 2220 320 2250 {lab=vss}
N 320 2250 320 2340 {lab=vss}
N 320 2190 320 2000 {lab=det_gate}
N 320 2000 480 2000 {lab=det_gate}
N 1320 1900 1320 1870 {lab=vdd}
N 1520 1900 1520 1870 {lab=vdd}
N 1320 1870 1320 1800 {lab=vdd}
N 1520 1870 1520 1800 {lab=vdd}
N 1320 2290 1320 2340 {lab=vss}
N 1320 1930 1320 2000 {lab=sup_ref}
N 1320 2000 1320 2230 {lab=sup_ref}
N 1520 1930 1520 2000 {lab=sup_ref}
N 1520 2000 1320 2000 {lab=sup_ref}
N 1720 1900 1720 1870 {lab=vdd}
N 1720 2220 1720 2250 {lab=vss}
N 1720 1870 1720 1800 {lab=vdd}
N 1720 2250 1720 2340 {lab=vss}
N 1520 2000 1640 2000 {lab=sup_ref}
N 1640 2000 1640 1900 {lab=sup_ref}
N 1640 1900 1680 1900 {lab=sup_ref}
N 1720 1930 1720 1980 {lab=sup_hi}
N 1720 1980 1720 2190 {lab=sup_hi}
N 1920 1900 1920 1870 {lab=vdd}
N 1920 2060 1920 2090 {lab=vss}
N 1920 1870 1920 1800 {lab=vdd}
N 1920 2090 1920 2340 {lab=vss}
N 1880 1900 1880 1980 {lab=sup_hi}
N 1880 1980 1880 2060 {lab=sup_hi}
N 1920 1930 1920 1980 {lab=sup_low}
N 1920 1980 1920 2030 {lab=sup_low}
N 1720 1980 1880 1980 {lab=sup_hi}
N 1920 1980 2000 1980 {lab=sup_low}
N 2170 1900 2170 1870 {lab=vdd}
N 2370 1900 2370 1870 {lab=vdd}
N 2370 2220 2370 2250 {lab=vss}
N 2170 1870 2170 1800 {lab=vdd}
N 2370 1870 2370 1800 {lab=vdd}
N 2170 2290 2170 2340 {lab=vss}
N 2370 2250 2370 2340 {lab=vss}
N 2170 1930 2170 2140 {lab=isense}
N 2170 2140 2170 2230 {lab=isense}
N 2170 2140 2290 2140 {lab=isense}
N 2290 2140 2290 2220 {lab=isense}
N 2290 2220 2330 2220 {lab=isense}
N 2370 1930 2370 2000 {lab=cur_low}
N 2370 2000 2370 2190 {lab=cur_low}
N 2670 1900 2670 1870 {lab=vdd}
N 2670 2220 2670 2250 {lab=vss}
N 2900 2220 2900 2250 {lab=vss}
N 2670 1870 2670 1800 {lab=vdd}
N 2670 2250 2670 2340 {lab=vss}
N 2900 2250 2900 2340 {lab=vss}
N 2370 2000 2570 2000 {lab=cur_low}
N 2570 2000 2570 1900 {lab=cur_low}
N 2570 1900 2630 1900 {lab=cur_low}
N 2630 2060 2590 2060 {lab=sup_low}
N 2590 2060 2590 2140 {lab=sup_low}
N 2590 2140 2590 2220 {lab=sup_low}
N 2590 2220 2630 2220 {lab=sup_low}
N 2590 2140 2520 2140 {lab=sup_low}
N 2670 1930 2670 2030 {lab=ok_mid}
N 2670 2090 2670 2140 {lab=ok_raw}
N 2670 2140 2670 2190 {lab=ok_raw}
N 2670 2140 2900 2140 {lab=ok_raw}
N 2900 2140 2900 2190 {lab=ok_raw}
N 3120 1900 3120 1870 {lab=vdd}
N 3120 2060 3120 2090 {lab=vss}
N 3120 1870 3120 1800 {lab=vdd}
N 3120 2090 3120 2340 {lab=vss}
N 3080 1900 3080 2060 {lab=ok_raw}
N 3120 1930 3120 1980 {lab=ok_n}
N 3120 1980 3120 2030 {lab=ok_n}
N 2900 2140 3080 2140 {lab=ok_raw}
N 3080 2140 3080 2060 {lab=ok_raw}
N 3370 1900 3370 1870 {lab=vdd}
N 3370 2060 3370 2090 {lab=vss}
N 3370 1870 3370 1800 {lab=vdd}
N 3370 2090 3370 2340 {lab=vss}
N 3330 1900 3330 1980 {lab=ok_n}
N 3330 1980 3330 2060 {lab=ok_n}
N 3370 1930 3370 1980 {lab=bias_ok}
N 3370 1980 3370 2030 {lab=bias_ok}
N 3120 1980 3330 1980 {lab=ok_n}
N 3370 1980 3600 1980 {lab=bias_ok}
T {ENABLE FILTER} -300 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter} 30 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter} 30 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MCHG l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges 2 pF in 0.5 ns} 330 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges only while en is low} 330 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=RHOLD w=0.5e-6 l=258u model=rppd body=vss spiceprefix=X b=0 m=1}
T {132.7 kohm, 259 ns with CHOLD} 335 345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=CHOLD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {about 2 pF} 615 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MEN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trips near mid supply, 140 to 220
ns after en falls} 730 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MEN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {filter inverter} 730 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MEN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the hold switches} 1030 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MEN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the hold switches} 1030 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 850 240 0 1 {name=l1 sig_type=std_logic lab=off}
T {START-UP} 1200 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MSU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds idle high while disabled, so
the kick starts at enable} 1330 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 180 0 1 {name=l2 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MSU1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 1.3 uA} 1530 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M1, pulls idle low above a
third of the core current} 1530 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 420 0 0 {name=l4 sig_type=std_logic lab=ngate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 100 0 0 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpens the kick} 1780 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 260 0 0 {name=MSU5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sharpens the kick} 1780 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 100 0 0 {name=MSU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {kick = idle and enabled} 2080 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 260 0 0 {name=MSU7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 260 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {kick gate} 2080 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 420 0 0 {name=MSU8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick gate} 2080 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 420 0 0 {name=MSU9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick gate} 2280 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2030 100 0 0 {name=l6 sig_type=std_logic lab=off}
C {lab_pin.sym} 2230 420 0 0 {name=l7 sig_type=std_logic lab=off}
C {lab_pin.sym} 2400 340 0 1 {name=l8 sig_type=std_logic lab=kick}
C {lab_pin.sym} -300 900 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 1440 0 0 {name=l10 sig_type=std_logic lab=vss}
T {BETA MULTIPLIER CORE} -300 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 1 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 mirror} -30 1040 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1000 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 mirror, long for low output
conductance} 370 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 1 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3.5 uA, near weak inversion} -30 1200 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1160 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1160 0 1 {name=l11 sig_type=std_logic lab=vss}
T {K = 4} 370 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 1360 0 0 {name=RCORE w=0.5e-6 l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
T {19 kohm, 3.5 uA per branch} 375 1405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 1080 0 0 {name=MSU10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 1080 0 1 {name=l12 sig_type=std_logic lab=vss}
T {injects core current during the
kick} 200 1120 0 0 0.15 0.15 {}
C {lab_pin.sym} 150 1080 0 0 {name=l13 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=MHP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core held at zero current while
off} 590 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 1000 0 0 {name=l14 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1320 0 0 {name=MHN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core held at zero current while
off} -210 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 1320 0 0 {name=l15 sig_type=std_logic lab=off}
C {lab_pin.sym} -220 1100 0 0 {name=l16 sig_type=std_logic lab=ngate}
T {FLAT CURRENT} 740 820 0 0 0.4 0.4 {}
C {lab_pin.sym} 700 1100 0 0 {name=l17 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MXL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.5 uA rising with temperature} 830 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1160 0 0 {name=MXB l=0.25u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1160 0 1 {name=l18 sig_type=std_logic lab=vss}
T {two Vgs falling with temperature} 830 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1320 0 0 {name=MXA l=0.25u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lower Vgs of the stack} 830 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=MSU11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 1 {name=l19 sig_type=std_logic lab=vss}
T {precharges the stack during the
kick} 990 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 940 1000 0 0 {name=l20 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1320 0 0 {name=MHN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack discharged} 970 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1320 0 0 {name=l21 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MQ l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate of every output leg} 1230 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=MXC l=0.25u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1160 0 1 {name=l22 sig_type=std_logic lab=vss}
T {one Vgs across RX} 1230 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1220 1360 0 0 {name=RX w=0.5e-6 l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
T {47 kohm, 4.7 uA within 5% over corners} 1235 1405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1000 0 0 {name=MHP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output legs off} 1380 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1330 1000 0 0 {name=l23 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1320 0 0 {name=MSU12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls the output legs on during
the kick} 1510 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 1320 0 0 {name=l24 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1600 1100 0 1 {name=l25 sig_type=std_logic lab=qgate}
T {REFERENCE OUTPUTS} 1700 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=MLC l=0.25u w=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
T {100 uA leg} 1780 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1320 0 0 {name=MRC l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference copied by the VCO tails} 1780 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1930 1320 0 0 {name=MHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output to its off level} 1960 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1730 1000 0 0 {name=l26 sig_type=std_logic lab=qgate}
C {lab_pin.sym} 1910 1320 0 0 {name=l27 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 2190 1000 0 0 {name=MLB l=0.25u w=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
T {100 uA leg} 2220 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 1320 0 0 {name=MRB l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference copied by the buffer
tails} 2220 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 1320 0 0 {name=MHN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output to its off level} 2400 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2170 1000 0 0 {name=l28 sig_type=std_logic lab=qgate}
C {lab_pin.sym} 2350 1320 0 0 {name=l29 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 1000 0 0 {name=MLK l=0.25u w=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
T {50 uA leg} 2660 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 1320 0 0 {name=MRK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same device as the coupling pair} 2660 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2810 1320 0 0 {name=MHN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output to its off level} 2840 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2610 1000 0 0 {name=l30 sig_type=std_logic lab=qgate}
C {lab_pin.sym} 2790 1320 0 0 {name=l31 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1000 0 0 {name=MLN l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA into the NMOS mirror} 3230 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 3180 1000 0 0 {name=l32 sig_type=std_logic lab=qgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1320 0 1 {name=MN l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS mirror diode, 5 uA} 3210 1360 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1320 0 0 {name=MHN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS legs off} 3030 1360 0 0 0.15 0.15 {}
C {lab_pin.sym} 2980 1320 0 0 {name=l33 sig_type=std_logic lab=off}
C {lab_pin.sym} 3020 1160 0 1 {name=l34 sig_type=std_logic lab=nmir}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1320 0 0 {name=MLL l=0.25u w=0.5u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
T {100 uA leg} 3530 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1000 0 0 {name=MRL l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference copied by the active
loads} 3530 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 1000 0 0 {name=MHP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output to its off level} 3710 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 3660 1000 0 0 {name=l35 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 1320 0 0 {name=MLP l=0.25u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
T {50 uA leg} 3970 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 1000 0 0 {name=MRP l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference copied by the preamp
tail} 3970 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 1000 0 0 {name=MHP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output to its off level} 4150 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 1320 0 0 {name=l36 sig_type=std_logic lab=nmir}
C {lab_pin.sym} 4100 1000 0 0 {name=l37 sig_type=std_logic lab=on}
C {lab_pin.sym} -300 1800 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 2340 0 0 {name=l39 sig_type=std_logic lab=vss}
T {BUFFER AND DETECTOR COMMON MODE} -300 1720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MVB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the divider while disabled} 30 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 1900 0 0 {name=l40 sig_type=std_logic lab=off}
C {sg13g2_pr/rppd.sym} 20 2100 0 1 {name=RVB1 w=0.5e-6 l=14.35u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider for 0.75 V at 60 uA} 5 2145 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 2260 0 1 {name=RVB2 w=0.5e-6 l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm source settles the buffer inputs} 5 2305 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1900 0 0 {name=MDL l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA replica leg} 490 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1900 0 0 {name=l41 sig_type=std_logic lab=qgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2060 0 1 {name=MDR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2060 0 0 {name=l42 sig_type=std_logic lab=vss}
T {replica of the follower} 470 2100 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 480 2260 0 0 {name=RDET w=0.5e-6 l=76.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.2 V at 5 uA} 495 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2060 0 0 {name=MDF l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2060 0 1 {name=l43 sig_type=std_logic lab=vss}
T {follower at the replica density} 790 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2220 0 0 {name=MDS l=0.25u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {10 uA sink, about 5 kohm out} 790 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 2220 0 0 {name=l44 sig_type=std_logic lab=nmir}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2220 0 0 {name=MHN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output to its off level} 970 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2220 0 0 {name=l45 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2220 0 0 {name=MHN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower off} 330 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 2220 0 0 {name=l46 sig_type=std_logic lab=off}
T {BIAS OK} 1250 1720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MSL l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.2 uA rising with temperature} 1330 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MSQ l=2.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flat part, about 0.5 uA} 1530 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1900 0 0 {name=l47 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 1900 0 0 {name=l48 sig_type=std_logic lab=qgate}
C {sg13g2_pr/rppd.sym} 1320 2260 0 0 {name=RSUP w=0.5e-6 l=355u model=rppd body=vss spiceprefix=X b=0 m=1}
T {threshold 0.92 to 1.10 V over corners and
crossings, under the 1.14 V minimum} 1335 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1900 0 0 {name=MSC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {conducts once vdd exceeds sup_ref
plus its Vsg} 1730 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2220 0 0 {name=MSK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 uA sink} 1730 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 2220 0 0 {name=l49 sig_type=std_logic lab=nmir}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1900 0 0 {name=MSI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {supply flag inverter} 1930 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2060 0 0 {name=MSI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {supply flag inverter} 1930 2100 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1980 0 1 {name=l50 sig_type=std_logic lab=sup_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1900 0 0 {name=MCS l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA copy of the output current} 2180 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2130 1900 0 0 {name=l51 sig_type=std_logic lab=qgate}
C {sg13g2_pr/rppd.sym} 2170 2260 0 0 {name=RSENSE w=0.5e-6 l=177u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.44 V at full current} 2185 2305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 1900 0 0 {name=MCI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.4 uA pull-up, so the trip point
follows the NMOS threshold} 2380 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 2220 0 0 {name=MCI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trips at 65 to 75% of full current} 2380 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2330 1900 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 1900 0 0 {name=MOK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR of the two low flags} 2680 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 2060 0 0 {name=MOK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 2060 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {NOR of the two low flags} 2680 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 2220 0 0 {name=MOK4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR of the two low flags} 2680 2260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 2220 0 0 {name=MOK3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR of the two low flags} 2910 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2860 2220 0 0 {name=l54 sig_type=std_logic lab=cur_low}
C {lab_pin.sym} 2570 2000 0 0 {name=l55 sig_type=std_logic lab=cur_low}
C {lab_pin.sym} 2520 2140 0 0 {name=l56 sig_type=std_logic lab=sup_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1900 0 0 {name=MOK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer} 3130 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2060 0 0 {name=MOK6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer} 3130 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 1900 0 0 {name=MOK7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a kit-cell input} 3380 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 2060 0 0 {name=MOK8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a kit-cell input} 3380 2100 0 0 0.15 0.15 {}
C {lab_wire.sym} 160 180 0 0 {name=l57 sig_type=std_logic lab=en_n}
C {lab_wire.sym} 580 180 0 0 {name=l58 sig_type=std_logic lab=hold}
C {lab_wire.sym} 320 340 3 0 {name=l59 sig_type=std_logic lab=drain}
C {lab_wire.sym} 1710 180 0 0 {name=l60 sig_type=std_logic lab=idle}
C {lab_wire.sym} 1880 180 0 0 {name=l61 sig_type=std_logic lab=idle_n}
C {lab_wire.sym} 2070 148 3 0 {name=l62 sig_type=std_logic lab=kick_mid}
C {lab_wire.sym} 360 1240 3 0 {name=l63 sig_type=std_logic lab=rtop}
C {lab_wire.sym} 1120 1120 0 0 {name=l64 sig_type=std_logic lab=stack}
C {lab_wire.sym} 810 1240 0 0 {name=l65 sig_type=std_logic lab=mid}
C {lab_wire.sym} 1220 1240 3 0 {name=l66 sig_type=std_logic lab=xsrc}
C {lab_wire.sym} 20 1965 3 0 {name=l67 sig_type=std_logic lab=vbuf_top}
C {lab_wire.sym} 680 2060 0 0 {name=l68 sig_type=std_logic lab=det_gate}
C {lab_wire.sym} 480 2130 3 0 {name=l69 sig_type=std_logic lab=det_ref}
C {lab_wire.sym} 1500 2000 0 0 {name=l70 sig_type=std_logic lab=sup_ref}
C {lab_wire.sym} 1860 1980 0 0 {name=l71 sig_type=std_logic lab=sup_hi}
C {lab_wire.sym} 2270 2140 0 0 {name=l72 sig_type=std_logic lab=isense}
C {lab_wire.sym} 2670 1955 3 0 {name=l73 sig_type=std_logic lab=ok_mid}
C {lab_wire.sym} 3060 2140 0 0 {name=l74 sig_type=std_logic lab=ok_raw}
C {lab_wire.sym} 3310 1980 0 0 {name=l75 sig_type=std_logic lab=ok_n}

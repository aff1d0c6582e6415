* Bench load: the gate side of a Gilbert switching quad, four 20/0.13 um
* devices, each as two repeated instances, drains and sources on rppd.
.subckt mixer_quad vdd vss lo_p lo_n
xa1 out_a lo_p tail_1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xa2 out_a lo_p tail_1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xb1 out_b lo_n tail_1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xb2 out_b lo_n tail_1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xc1 out_b lo_p tail_2 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xc2 out_b lo_p tail_2 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xd1 out_a lo_n tail_2 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xd2 out_a lo_n tail_2 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xra vdd out_a vss rppd w=2u l=4u m=1 b=0
xrb vdd out_b vss rppd w=2u l=4u m=1 b=0
xrt1 tail_1 vss vss rppd w=2u l=4u m=1 b=0
xrt2 tail_2 vss vss rppd w=2u l=4u m=1 b=0
.ends mixer_quad

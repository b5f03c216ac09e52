* Mirror case, large: nine outputs, eight fingers of 5 um at L = 1.5 um

.subckt mirror_large ref out1 out2 out3 out4 out5 out6 out7 out8 out9 vss
xref ref ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout1 out1 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout2 out2 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout3 out3 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout4 out4 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout5 out5 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout6 out6 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout7 out7 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout8 out8 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
xout9 out9 ref vss vss sg13_lv_nmos w=40u l=1.5u ng=8
.ends

* Mirror case, medium: four outputs, four fingers of 3 um at L = 1 um

.subckt mirror_medium ref out1 out2 out3 out4 vss
xref ref ref vss vss sg13_lv_nmos w=12u l=1u ng=4
xout1 out1 ref vss vss sg13_lv_nmos w=12u l=1u ng=4
xout2 out2 ref vss vss sg13_lv_nmos w=12u l=1u ng=4
xout3 out3 ref vss vss sg13_lv_nmos w=12u l=1u ng=4
xout4 out4 ref vss vss sg13_lv_nmos w=12u l=1u ng=4
.ends

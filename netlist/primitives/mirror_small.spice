* Mirror case, small: two outputs, four fingers of 1.5 um at L = 0.5 um

.subckt mirror_small ref out1 out2 vss
xref ref ref vss vss sg13_lv_nmos w=6u l=0.5u ng=4
xout1 out1 ref vss vss sg13_lv_nmos w=6u l=0.5u ng=4
xout2 out2 ref vss vss sg13_lv_nmos w=6u l=0.5u ng=4
.ends

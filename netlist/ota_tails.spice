* OTA tail mirrors and steering switches

* Every tail gate is static. Units 6 and 7 and the crossed tail of the trim unit are
* steered at the drain, because a gate-switched tail disturbs the shared bias line for
* several nanoseconds (finding F2 of the design review).
.subckt ota_tails bias steer_s steer_c en large small tail1 tail2 tail3 tail4 tail5
+ tail6 tail7 tail8 cross6 cross7 cross8 vss

* reference diode and the tails of units 1 to 7
xref bias bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail1 n1 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail2 n2 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail3 n3 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail4 n4 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail5 n5 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail6 n6 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtail7 n7 bias vss vss sg13_lv_nmos w=20u l=1.5u ng=4

* trim unit tails on the steering replica's lines
xtrims ns8 steer_s vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xtrimc nc8 steer_c vss vss sg13_lv_nmos w=20u l=1.5u ng=4

* series switches of the fixed units and of the straight trim tail
xs1 tail1 en n1 vss sg13_lv_nmos w=10u l=0.13u ng=1
xs2 tail2 en n2 vss sg13_lv_nmos w=10u l=0.13u ng=1
xs3 tail3 en n3 vss sg13_lv_nmos w=10u l=0.13u ng=1
xs4 tail4 en n4 vss sg13_lv_nmos w=10u l=0.13u ng=1
xs5 tail5 en n5 vss sg13_lv_nmos w=10u l=0.13u ng=1
xs8 tail8 en ns8 vss sg13_lv_nmos w=10u l=0.13u ng=1

* steering switches: straight in the large state, crossed in the small state
xl6 tail6 large n6 vss sg13_lv_nmos w=10u l=0.13u ng=1
xc6 cross6 small n6 vss sg13_lv_nmos w=10u l=0.13u ng=1
xl7 tail7 large n7 vss sg13_lv_nmos w=10u l=0.13u ng=1
xc7 cross7 small n7 vss sg13_lv_nmos w=10u l=0.13u ng=1
xl8 tail8 large nc8 vss sg13_lv_nmos w=10u l=0.13u ng=1
xc8 cross8 small nc8 vss sg13_lv_nmos w=10u l=0.13u ng=1
.ends

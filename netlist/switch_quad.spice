* Switch quad

* b low routes in_p to sum_p and in_n to sum_n, b high crosses them. The channels
* sit at the quad level through 2 kohm feeds on the OTA side; the summing nodes are
* fed inside the TIA. Both sides are AC-coupled, so no switch carries DC current.
.subckt switch_quad in_p in_n sum_p sum_n b wake vquad vdd vss

* gate drive: straight from b inverted once, crossed from it inverted twice
xinv1n straight b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv1p straight b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinv2n crossed straight vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2p crossed straight vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* switches
xsw1 in_p straight sum_p vss sg13_lv_nmos w=20u l=0.13u ng=4
xsw2 in_n straight sum_n vss sg13_lv_nmos w=20u l=0.13u ng=4
xsw3 in_p crossed sum_n vss sg13_lv_nmos w=20u l=0.13u ng=4
xsw4 in_n crossed sum_p vss sg13_lv_nmos w=20u l=0.13u ng=4

* channel feeds
xfeedp vquad in_p vss rppd w=1e-6 l=7.5e-6
xfeedn vquad in_n vss rppd w=1e-6 l=7.5e-6

* feed shorts while the wake window is open
xwakep vquad wake in_p vss sg13_lv_nmos w=2u l=0.13u ng=1
xwaken vquad wake in_n vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends

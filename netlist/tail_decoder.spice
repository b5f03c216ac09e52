* Tail switch decoder

* large = en and b2_sel, small = en and not b2_sel. The output inverters are narrow
* because each leaks through one off device in power-down.
.subckt tail_decoder en b2_sel large small vdd vss

* complement of b2_sel
xselp selb b2_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xseln selb b2_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* large
xlap largeb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlbp largeb b2_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlan largeb en largex vss sg13_lv_nmos w=1u l=0.13u ng=1
xlbn largex b2_sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlop large largeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlon large largeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* small
xsap smallb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsbp smallb selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsan smallb en smallx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsbn smallx selb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsop small smallb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xson small smallb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* Level driver for the quad channel level

.subckt level_driver_quad vdd vss en wakeb tap out

* enable buffer and switched supply
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsup vddf enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* bias: about 14 uA from the pmos line through rppd
xpb pb pb vddf vdd sg13_lv_pmos w=4u l=0.5u ng=4
xrb pb rbx vss rppd w=0.5e-6 l=68e-6
xrbs rbx en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpn nb pb vddf vdd sg13_lv_pmos w=2u l=0.5u ng=2
xnb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=2

* error amplifier: the tap against the replica's output, pmos pair into nmos
* diodes, both sides mirrored onto the gate line. The tap has a capacitor of its
* own, because the pair's gate kicks it when the window closes
xtail atail pb vddf vdd sg13_lv_pmos w=4u l=0.5u ng=4
xpt da tap atail vdd sg13_lv_pmos w=8u l=1u ng=2
xpr db rep atail vdd sg13_lv_pmos w=8u l=1u ng=2
xda da da vss vss sg13_lv_nmos w=2u l=1u ng=1
xdb db db vss vss sg13_lv_nmos w=2u l=1u ng=1
xsink gate da vss vss sg13_lv_nmos w=2u l=1u ng=1
xturn turn db vss vss sg13_lv_nmos w=2u l=1u ng=1
xtd turn turn vddf vdd sg13_lv_pmos w=4u l=1u ng=2
xsrc gate turn vddf vdd sg13_lv_pmos w=4u l=1u ng=2
xcg gate vss cap_cmim w=5e-6 l=5e-6
xct tap vss cap_cmim w=12e-6 l=12e-6

* replica of the output stage at half its size
xpibr foldr pb vddf vdd sg13_lv_pmos w=1u l=0.5u ng=1
xm1r foldr gate rep vss sg13_lv_nmos w=2u l=0.5u ng=1
xsfr vddf foldr sinkr vss sg13_lv_nmos w=4u l=0.5u ng=1
xsfbr sinkr nb vss vss sg13_lv_nmos w=1u l=1u ng=1
xm2r rep sinkr vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmfr vddf gate rep vss sg13_lv_nmos w=8u l=0.5u ng=1

* output stage: a flipped voltage follower with a follower beside it. The sink
* device is driven from the fold through a follower, so that the fold can fall
* far enough to turn it off while the output is low
xpib fold pb vddf vdd sg13_lv_pmos w=2u l=0.5u ng=2
xm1 fold gate out vss sg13_lv_nmos w=4u l=0.5u ng=2
xsf vddf fold sink vss sg13_lv_nmos w=8u l=0.5u ng=2
xsfb sink nb vss vss sg13_lv_nmos w=2u l=1u ng=2
xm2 out sink vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xmf vddf gate out vss sg13_lv_nmos w=16u l=0.5u ng=2

* window: the top of the copy follows the input window directly, and the join and
* then the bottom of the copy follow it through gates on the switched supply, so
* that the output never sees a copy cut at its bottom alone
xja jn wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xjb jn wakeb vddf vdd sg13_lv_pmos w=2u l=0.13u ng=1
xjc jp jn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xjd jp jn vddf vdd sg13_lv_pmos w=2u l=0.13u ng=1
xca cn jp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcb cn jp vddf vdd sg13_lv_pmos w=4u l=0.13u ng=1

* stiff level: the output joined to a copy of the reference's divider at a thirtieth
* of its resistance, with switches thirty times as wide, so that it sits at the
* same fraction of vdd
xwt0 wt0 enb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=30
xwt wt wakeb wt0 vdd sg13_lv_pmos w=120u l=0.13u ng=30
xrwt wt wcm vss rppd w=15e-6 l=8.3e-6
xrwm wcm stiff vss rppd w=15e-6 l=82.9e-6
xrwb stiff wb vss rppd w=15e-6 l=24e-6
xwb wb cn vss vss sg13_lv_nmos w=60u l=0.13u ng=30
xjoin out jn stiff vss sg13_lv_nmos w=20u l=0.13u ng=4

* power-down: lines and outputs to their rails
xpdp pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdt turn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdf fold enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdfr foldr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdg gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdr rep enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdn nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpds sink enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdsr sinkr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdo out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdj jn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdc cn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends level_driver_quad

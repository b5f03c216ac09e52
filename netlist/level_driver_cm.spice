* Level driver for the input common-mode level

.subckt level_driver_cm vdd vss en wakeb tap out

* enable buffer and switched supply, two switches in series because the output
* device is on in power-down
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsup1 vdds enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xsup2 vddf enb vdds vdd sg13_lv_pmos w=40u l=0.13u ng=8

* bias: about 7 uA through rppd into the nmos line
xrbs rbx enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrb rbx nb vss rppd w=0.5e-6 l=136e-6
xnb nb nb vss vss sg13_lv_nmos w=1u l=1u ng=1
xnp pb nb vss vss sg13_lv_nmos w=1u l=1u ng=1
xpb pb pb vddf vdd sg13_lv_pmos w=8u l=1u ng=4

* replica diode under the tap at half the output device's current, and the
* matched source that puts its current back. The source works at low density,
* so that it keeps its current with only 0.11 V across it
xnr gate nb vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xm1r gate gate tap vdd sg13_lv_pmos w=2u l=0.5u ng=1
xps tap pb vddf vdd sg13_lv_pmos w=4u l=1u ng=2

* flipped voltage follower with a standing current out of its output, so that it
* can sink near its level; the source device is sized so that the fold sits near
* the gate line and the input device works at the replica's drain voltage
xnib fold nb vss vss sg13_lv_nmos w=1u l=1u ng=1
xm1 fold gate out vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm2 out fold vddf vdd sg13_lv_pmos w=2u l=0.13u ng=1
xns out nb vss vss sg13_lv_nmos w=2u l=1u ng=2

* window: the top of the copy follows the input window directly, and the join and
* then the bottom of the copy follow it through gates on the switched supply, so
* that the output never sees a copy cut at its bottom alone
xja jn wakeb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xjb jn wakeb vddf vdd sg13_lv_pmos w=2u l=0.13u ng=1
xjc jp jn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xjd jp jn vddf vdd sg13_lv_pmos w=2u l=0.13u ng=1
xca cn jp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcb cn jp vddf vdd sg13_lv_pmos w=4u l=0.13u ng=1

* stiff level: the output joined to a copy of the reference's divider at a fifteenth
* of its resistance, with switches fifteen times as wide, so that it sits at the
* same fraction of vdd
xwt0 wt0 enb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15
xwt wt wakeb wt0 vdd sg13_lv_pmos w=60u l=0.13u ng=15
xrwt wt stiff vss rppd w=7.5e-6 l=8.3e-6
xrwm stiff wquad vss rppd w=7.5e-6 l=82.9e-6
xrwb wquad wb vss rppd w=7.5e-6 l=24e-6
xwb wb cn vss vss sg13_lv_nmos w=30u l=0.13u ng=15
xjoin out jp stiff vdd sg13_lv_pmos w=20u l=0.13u ng=4

* power-down: every line, the fold and the output to vss, the pmos line to vdd
xpdp pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdn nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdg gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdf fold enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdo out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdj jn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdc cn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends level_driver_cm

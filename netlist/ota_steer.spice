* OTA steering replica of the trim unit

* The pmos pair splits 200 uA between two diodes the size of a trim tail. Raising b2
* takes current from the crossed branch, so the small state grows.
.subckt ota_steer b2 vref steer steer_s steer_c en vdd vss

* replica current, sunk by the bias reference
xdiode1 steer steer vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xdiode2 steer steer vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* split tails and degeneration
xtaila srca steer vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xtailb srcb steer vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xrdeg srca srcb vss rppd w=1e-6 l=23.6e-6

* steering pair
xpaira steer_c b2 srca vdd sg13_lv_pmos w=40u l=0.5u ng=8
xpairb steer_s vref srcb vdd sg13_lv_pmos w=40u l=0.5u ng=8

* diodes of the trim tails
xdiodes steer_s steer_s vss vss sg13_lv_nmos w=20u l=1.5u ng=4
xdiodec steer_c steer_c vss vss sg13_lv_nmos w=20u l=1.5u ng=4

* power-down pull-up of the replica line
xpull steer en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends

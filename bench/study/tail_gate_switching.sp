Gate-switched tails on one bias line
* The plan's steering of units 6 and 7 by their tail gates, kept as the case behind
* finding F2. Tails of W = 20 um and L = 1 um, transmission gates of 8 and 16 um,
* drains held at 0.3 V. corner.lib is written by make study.

.include corner.lib
.param w=20u l=1u

vdd vdd 0 1.2
iref vdd line 200u
xref line line 0 0 sg13_lv_nmos w={w} l={l} ng=4

* fixed tails of units 1 to 5
xtail1 fixed line 0 0 sg13_lv_nmos w={w} l={l} ng=4
xtail2 fixed line 0 0 sg13_lv_nmos w={w} l={l} ng=4
xtail3 fixed line 0 0 sg13_lv_nmos w={w} l={l} ng=4
xtail4 fixed line 0 0 sg13_lv_nmos w={w} l={l} ng=4
xtail5 fixed line 0 0 sg13_lv_nmos w={w} l={l} ng=4
vfixed fixed 0 0.3

* straight tails of units 6 to 8 and crossed tails of units 6 and 7
xtail6 straight gate_large 0 0 sg13_lv_nmos w={w} l={l} ng=4
xtail7 straight gate_large 0 0 sg13_lv_nmos w={w} l={l} ng=4
xtail8 trim gate_large 0 0 sg13_lv_nmos w={w} l={l} ng=4
xcross6 crossed gate_small 0 0 sg13_lv_nmos w={w} l={l} ng=4
xcross7 crossed gate_small 0 0 sg13_lv_nmos w={w} l={l} ng=4
vstraight straight 0 0.3
vtrim trim 0 0.3
vcrossed crossed 0 0.3

* gate switches to the line, pull-downs to vss
xnlarge line large gate_large 0 sg13_lv_nmos w=8u l=0.13u ng=2
xplarge line large_n gate_large vdd sg13_lv_pmos w=16u l=0.13u ng=2
xdlarge gate_large large_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xnsmall line small gate_small 0 sg13_lv_nmos w=8u l=0.13u ng=2
xpsmall line small_n gate_small vdd sg13_lv_pmos w=16u l=0.13u ng=2
xdsmall gate_small small_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* small state from 20 ns to 40 ns
vlarge large 0 pwl(0 1.2 20n 1.2 20.1n 0 40n 0 40.1n 1.2)
vlarge_n large_n 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0)
vsmall small 0 pwl(0 0 20n 0 20.1n 1.2 40n 1.2 40.1n 0)
vsmall_n small_n 0 pwl(0 1.2 20n 1.2 20.1n 0 40n 0 40.1n 1.2)

.control
set num_threads=1
tran 5p 60n
let unit_fixed = -i(vfixed) / 5
let unit_crossed = -i(vcrossed) / 2
meas tran settled find unit_fixed at=19n
meas tran crossed_final find unit_crossed at=39n
let fixed_error = unit_fixed / settled - 1
let crossed_error = unit_crossed / crossed_final - 1
meas tran fixed_dip min fixed_error from=20n to=39n
meas tran fixed_at_5ns find fixed_error at=25n
meas tran fixed_1pct when fixed_error=-0.01 rise=last from=20n to=39n
meas tran crossed_1pct when crossed_error=-0.01 rise=last from=20n to=39n
let fixed_dip_pct = 100 * fixed_dip
let fixed_5ns_pct = 100 * fixed_at_5ns
let fixed_settle_ns = (fixed_1pct - 20n) * 1e9
let crossed_settle_ns = (crossed_1pct - 20n) * 1e9
print fixed_dip_pct fixed_5ns_pct fixed_settle_ns crossed_settle_ns
.endc
.end

OTA tail mirrors: unit currents, steering and wake-up

xdut bias steer_s steer_c en large small tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8
+ cross6 cross7 cross8 0 ota_tails

* reference current and the trim unit's lines at an even split
vsupply supply 0 {vdd}
ibias supply bias dc 200u pwl(0 0 2n 0 2.2n 200u)
isteers supply steer_s dc 100u pwl(0 0 2n 0 2.2n 100u)
isteerc supply steer_c dc 100u pwl(0 0 2n 0 2.2n 100u)
xsteers steer_s steer_s 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
xsteerc steer_c steer_c 0 0 sg13_lv_nmos w=20u l=1.5u ng=4

* pair sources held at their level in the OTA
vt1 tail1 0 0.25
vt2 tail2 0 0.25
vt3 tail3 0 0.25
vt4 tail4 0 0.25
vt5 tail5 0 0.25
vt6 tail6 0 0.25
vt7 tail7 0 0.25
vt8 tail8 0 0.25
vc6 cross6 0 0.25
vc7 cross7 0 0.25
vc8 cross8 0 0.25

* large state for the operating points; in the wake-up transient, enable at 2 ns
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
vlarge large 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
vsmall small 0 dc 0 pwl(0 0 1 0)

.control
set num_threads=1

* unit currents in the large state
op
let unit = -vector(8)
let unit[0] = i(vt1)
let unit[1] = i(vt2)
let unit[2] = i(vt3)
let unit[3] = i(vt4)
let unit[4] = i(vt5)
let unit[5] = i(vt6)
let unit[6] = i(vt7)
let unit[7] = i(vt8)
let unit = -unit
let fixed = mean(unit[0,6])
let unit_ua = fixed * 1e6
let unit_error_pct = 100 * (unit[5] / fixed - 1)
let deviation = unit[0,6] / fixed - 1
let spread_pct = 100 * sqrt(mean(deviation * deviation) * 7 / 6)
let trim_large_pct = 100 * (unit[7] / fixed - 1)
let mirror_error_pct = 100 * (fixed / 200u - 1)
print unit_ua unit_error_pct spread_pct trim_large_pct mirror_error_pct

* keep what the next operating points need
let high = v(supply)
let large_units = mean(unit) * 8 / fixed
set fixed = "$&fixed"
set large_units = "$&large_units"
set supply = "$&high"

* small state: trim unit split, units 6 and 7 crossed
alter vlarge dc=0
alter vsmall dc = high
op
let straight = -(i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5) + i(vt8))
let crossed = -(i(vc6) + i(vc7) + i(vc8))
let small_units = (straight - crossed) / $fixed
let tail_ratio = $large_units / small_units
print small_units tail_ratio

* power-down: enable low, reference off
alter ven dc=0
alter vsmall dc=0
alter ibias dc=0
alter isteers dc=0
alter isteerc dc=0
op
let off_na = -1e9 * (i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(vt5) + i(vt6) + i(vt7) + i(vt8) + i(vc6) + i(vc7) + i(vc8))
print off_na

* wake-up: every unit within 1 % of its level
tran 10p 24n 0 50p
let fixed1 = -i(vt1)
let trim8 = -i(vt8)
meas tran final1 find fixed1 at=24n
meas tran final8 find trim8 at=24n
let wake1 = abs(fixed1 / final1 - 1)
let wake8 = abs(trim8 / final8 - 1)
meas tran wake1_at when wake1=0.01 fall=last from=2n to=24n
meas tran wake8_at when wake8=0.01 fall=last from=2n to=24n
let wake_ns = (max(wake1_at, wake8_at) - 2n) * 1e9
set wake_ns = "$&wake_ns"

* steering from the settled large state, the small state from 1 ns to 6 ns; the
* step stays at 10 ps, because at 50 ps the tail currents ring from point to point
* across the 1 % band
alter @ven[pwl] = [ 0 $supply 1 $supply ]
alter @ibias[pwl] = [ 0 200u 1 200u ]
alter @isteers[pwl] = [ 0 100u 1 100u ]
alter @isteerc[pwl] = [ 0 100u 1 100u ]
alter @vlarge[pwl] = [ 0 $supply 1n $supply 1.1n 0 6n 0 6.1n $supply ]
alter @vsmall[pwl] = [ 0 0 1n 0 1.1n $supply 6n $supply 6.1n 0 ]
tran 10p 11n
let fixed1 = -i(vt1)
let straight6 = -i(vt6)
let crossed6 = -i(vc6)
meas tran large1 find fixed1 at=1n
meas tran final6 find straight6 at=1n
meas tran small6 find crossed6 at=5n

* steering to 1 %, both directions
let on_small = abs(crossed6 / small6 - 1)
let off_small = straight6 / final6
let on_large = abs(straight6 / final6 - 1)
let off_large = crossed6 / small6
meas tran on_small_at when on_small=0.01 fall=last from=1n to=5n
meas tran off_small_at when off_small=0.01 fall=last from=1n to=5n
meas tran on_large_at when on_large=0.01 fall=last from=6n to=11n
meas tran off_large_at when off_large=0.01 fall=last from=6n to=11n
let switch_on_ns = max(on_small_at - 1n, on_large_at - 6n) * 1e9
let switch_off_ns = max(off_small_at - 1n, off_large_at - 6n) * 1e9

* fixed units back within 0.1 % after each change
let still1 = abs(fixed1 / large1 - 1)
meas tran still_small_at when still1=0.001 fall=last from=1n to=5n
meas tran still_large_at when still1=0.001 fall=last from=6n to=11n
let fixed_settle_ns = max(still_small_at - 1n, still_large_at - 6n) * 1e9
let wake_ns = $wake_ns
print wake_ns switch_on_ns switch_off_ns fixed_settle_ns
.endc
.end

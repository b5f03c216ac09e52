Ladder: trim ladder into both buffers and both steering replicas

xdut ladder 0 en t0 t1 t2 t3 tap vref trim_ladder
xbufi tap b2 en bias_i loads 0 class_ab_buffer
xbufq tap b3 en bias_q loads 0 class_ab_buffer
xsteeri b2 vref steer_i steer_is steer_ic en loads 0 ota_steer
xsteerq b3 vref steer_q steer_qs steer_qc en loads 0 ota_steer

* supply, the ladder's own through an ammeter; en low for 5 ns at 70 ns and for
* 20 ns at 125 ns
vsupply supply 0 {vdd}
vladder supply ladder 0
vloads supply loads 0
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd}
+ 125n {vdd} 125.1n 0 145n 0 145.1n {vdd})

* the reference's sinks, on with en
gbiasi bias_i 0 en 0 {20u/vdd}
gbiasq bias_q 0 en 0 {20u/vdd}
gsteeri steer_i 0 en 0 {200u/vdd}
gsteerq steer_q 0 en 0 {200u/vdd}

* code 7 through the enables, then 8 at 195 ns, 0 at 245 ns, 15 at 295 ns and 7
* at 345 ns
vt0 t0 0 dc 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 295n 0 295.1n {vdd})
vt1 t1 0 dc 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 295n 0 295.1n {vdd})
vt2 t2 0 dc 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 295n 0 295.1n {vdd})
vt3 t3 0 dc 0 pwl(0 0 195n 0 195.1n {vdd} 245n {vdd} 245.1n 0 295n 0 295.1n {vdd}
+ 345n {vdd} 345.1n 0)

.control
set num_threads=1

* level and current of every code
op
let vdd_v = v(supply)
echo "vdd_v $&vdd_v" > ladder_op.txt
set vdd = $&vdd_v
echo "code tap_v vref_v supply_ua" > ladder_codes.txt
setplot const
let code = 0
while code < 16
  let bit0 = (code - 2 * floor(code / 2)) * $vdd
  let bit1 = (floor(code / 2) - 2 * floor(code / 4)) * $vdd
  let bit2 = (floor(code / 4) - 2 * floor(code / 8)) * $vdd
  let bit3 = floor(code / 8) * $vdd
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  op
  let tap_v = v(tap)
  let vref_v = v(vref)
  let supply_ua = i(vladder) * 1e6
  echo "$&code $&tap_v $&vref_v $&supply_ua" >> ladder_codes.txt
  let code = code + 1
end

* power-down
alter ven dc = 0
op
let pd_ua = i(vladder) * 1e6
print pd_ua
echo "pd_ua $&pd_ua" >> ladder_op.txt

* wake-up and restarts at code 7, then the code changes, 50 ns apart after a cold
* start of 68 ns; b2 is within 0.01 % of its level by 60 ns even at ss_m40 and
* 1.08 V, and the 200 ps step reads every settling time within 0.04 ns of 50 ps
tran 200p 395n
let en_v = v(en)
let code_v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3)) / $vdd
let tap_v = v(tap)
let vref_v = v(vref)
let b2_v = v(b2)
let b3_v = v(b3)
set wr_singlescale
set wr_vecnames
wrdata ladder_tran.txt en_v code_v tap_v vref_v b2_v b3_v
.endc
.end

Bias reference: reference current, outputs, level taps, start-up, restarts and power-down

xdut vdd 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb vssm bias_reference

* supply through an ammeter, and the master diode's return through another, so
* that the reference is read at the master line; in the transient en rises at
* 2 ns, is low for 5 ns at 48 ns, for 20 ns at 99 ns and for 1 ns at 165 ns
vsupply supply 0 {vdd}
vcell supply vdd 0
vmaster vssm 0 0
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 48n {vdd} 48.1n 0 53n 0 53.1n {vdd}
+ 99n {vdd} 99.1n 0 119n 0 119.1n {vdd} 165n {vdd} 165.1n 0 166n 0 166.1n {vdd})

* each tail output into an OTA's tail mirror, its pair sources at 0.25 V and
* its trim lines at an even split
vmti tail_i biasi 0
vmtq tail_q biasq 0
xti biasi si ci supply supply 0 p1 pi pi pi pi pi pi pi pi pi pi 0 ota_tails
xtq biasq sq cq supply supply 0 pq pq pq pq pq pq pq pq pq pq pq 0 ota_tails
vpi pi 0 0.25
vp1 p1 0 0.25
vpq pq 0 0.25
isi supply si 100u
ici supply ci 100u
isq supply sq 100u
icq supply cq 100u
xsi si si 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
xci ci ci 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
xsq sq sq 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
xcq cq cq 0 0 sg13_lv_nmos w=20u l=1.5u ng=4

* sinks held at 0.6 V through ammeters
vsteeri steer_i 0 0.6
vsteerq steer_q 0 0.6
vtia tia 0 0.6
vbufi buf_i 0 0.6
vbufq buf_q 0 0.6
vship shift_ip 0 0.6
vshin shift_in 0 0.6
vshqp shift_qp 0 0.6
vshqn shift_qn 0 0.6

.control
set num_threads=1

* enabled: the reference is the mean of the two buffer sinks, 1:1 with the master;
* master_ua is the master diode's own current
op
let ref_ua = -(i(vbufi) + i(vbufq)) / 2 * 1e6
let master_ua = i(vmaster) * 1e6
let tail_i_ua = i(vmti) * 1e6
let tail_q_ua = i(vmtq) * 1e6
let tail_iq_pct = 100 * (i(vmti) / i(vmtq) - 1)
let steer_ua = -(i(vsteeri) + i(vsteerq)) / 2 * 1e6
let tia_ua = -i(vtia) * 1e6
let shift_ua = -(i(vship) + i(vshin) + i(vshqp) + i(vshqn)) / 4 * 1e6
let unit_ua = -i(vp1) * 1e6
let cm_tap_v = v(cm_tap)
let quad_tap_v = v(quad_tap)
let idd_ua = i(vcell) * 1e6
print ref_ua master_ua tail_i_ua tail_q_ua tail_iq_pct steer_ua tia_ua shift_ua unit_ua cm_tap_v quad_tap_v idd_ua

* power-down: the cell's own supply current, and the sinks' leakage with vdd on
* their drains, as a pull-up or a floating load leaves them in the block
let vdd_v = v(supply)
set vddv = "$&vdd_v"
alter ven dc = 0
foreach sink vsteeri vsteerq vtia vbufi vbufq vship vshin vshqp vshqn
  alter $sink dc = $vddv
end
op
let sinks = i(vsteeri) + i(vsteerq) + i(vtia) + i(vbufi) + i(vbufq) + i(vship) + i(vshin) + i(vshqp) + i(vshqn)
let pd_ua = i(vcell) * 1e6
let sinks_pd_ua = -sinks * 1e6
print pd_ua sinks_pd_ua
foreach sink vsteeri vsteerq vtia vbufi vbufq vship vshin vshqp vshqn
  alter $sink dc = 0.6
end

* wake-up from en rising at 2 ns, and the restarts at 53, 119 and 166 ns, each
* after 46 ns on. The 50 ps step reads every figure within 0.15 ns of a 20 ps step
* (settle_ns at ss_125 and at ss_m40 and 1.08 V; within 0.07 ns elsewhere), and the
* last segment runs 30 ns, past the closing of the wake window
tran 50p 196n
let iref = -(i(vbufi) + i(vbufq)) / 2
let iunit = -i(vp1)
meas tran fref find iref at=47n
meas tran funit find iunit at=47n
let eref = abs(iref / fref - 1)
let eunit = abs(iunit / funit - 1)
meas tran kick_end when v(xdut.kick) = 0.6 fall = 1
meas tran wake_end when v(wake) = 0.6 fall = 1
meas tran t_start when eref = 0.1 fall = last from = 2n to = 47n
meas tran t_settle when eref = 0.01 fall = last from = 2n to = 47n
meas tran t_unit when eunit = 0.01 fall = last from = 2n to = 47n
let kick_ns = (kick_end - 2n) * 1e9
let window_ns = (wake_end - 2n) * 1e9
let start_ns = (t_start - 2n) * 1e9
let settle_ns = (t_settle - 2n) * 1e9
let tail_wake_ns = (t_unit - t_start) * 1e9
let tail_ready_ns = (t_unit - 2n) * 1e9
print kick_ns window_ns start_ns settle_ns tail_wake_ns tail_ready_ns

* each restart: a reference that is not back within 10 % at the end of its
* segment counts as the whole segment, so the row fails instead of losing a figure
meas tran end_short find iref at=98n
meas tran end_long find iref at=164n
meas tran end_1ns find iref at=195n
let restart_short_ns = (98n - 53n) * 1e9
let restart_long_ns = (164n - 119n) * 1e9
let restart_1ns_ns = (195n - 166n) * 1e9
if abs(end_short / fref - 1) < 0.1
  meas tran t_short when eref = 0.1 fall = last from = 53n to = 98n
  let restart_short_ns = (t_short - 53n) * 1e9
end
if abs(end_long / fref - 1) < 0.1
  meas tran t_long when eref = 0.1 fall = last from = 119n to = 164n
  let restart_long_ns = (t_long - 119n) * 1e9
end
if abs(end_1ns / fref - 1) < 0.1
  meas tran t_1ns when eref = 0.1 fall = last from = 166n to = 195n
  let restart_1ns_ns = (t_1ns - 166n) * 1e9
end

* slowest of the three restarts against the cold start
let restart_worst_ns = restart_short_ns
if restart_long_ns > restart_worst_ns
  let restart_worst_ns = restart_long_ns
end
if restart_1ns_ns > restart_worst_ns
  let restart_worst_ns = restart_1ns_ns
end
let restart_delay_ns = restart_worst_ns - start_ns
print restart_short_ns restart_long_ns restart_1ns_ns restart_delay_ns
.endc
.end

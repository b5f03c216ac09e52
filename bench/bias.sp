Bias reference: reference current, outputs, levels, start-up and power-down

xdut vdd 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn vcm vquad kick bias_reference

* supply through an ammeter, enable at 2 ns in the transient
vsupply supply 0 {vdd}
vcell supply vdd 0
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})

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

* level loads: 2 kohm feeds into the coupling capacitors, four at the inputs
* and six at the quad channels
rc1 vcm c1 2k
cc1 c1 0 1p
rc2 vcm c2 2k
cc2 c2 0 1p
rc3 vcm c3 2k
cc3 c3 0 1p
rc4 vcm c4 2k
cc4 c4 0 1p
rq1 vquad q1 2k
cq1 q1 0 2p
rq2 vquad q2 2k
cq2 q2 0 2p
rq3 vquad q3 2k
cq3 q3 0 2p
rq4 vquad q4 2k
cq4 q4 0 2p
rq5 vquad q5 2k
cq5 q5 0 2p
rq6 vquad q6 2k
cq6 q6 0 2p

.control
set num_threads=1

* enabled: the reference is the mean of the two buffer sinks, 1:1 with the master
op
let ref_ua = -(i(vbufi) + i(vbufq)) / 2 * 1e6
let tail_i_ua = i(vmti) * 1e6
let tail_q_ua = i(vmtq) * 1e6
let tail_iq_pct = 100 * (i(vmti) / i(vmtq) - 1)
let steer_ua = -(i(vsteeri) + i(vsteerq)) / 2 * 1e6
let tia_ua = -i(vtia) * 1e6
let shift_ua = -(i(vship) + i(vshin) + i(vshqp) + i(vshqn)) / 4 * 1e6
let unit_ua = -i(vp1) * 1e6
let vcm_v = v(vcm)
let vquad_v = v(vquad)
let idd_ua = i(vcell) * 1e6
print ref_ua tail_i_ua tail_q_ua tail_iq_pct steer_ua tia_ua shift_ua unit_ua vcm_v vquad_v idd_ua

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

* wake-up from en rising at 2 ns
tran 20p 60n
let iref = -(i(vbufi) + i(vbufq)) / 2
let iunit = -i(vp1)
let fref = iref[length(iref) - 1]
let funit = iunit[length(iunit) - 1]
let eref = abs(iref / fref - 1)
let eunit = abs(iunit / funit - 1)
meas tran kick_end when v(kick) = 0.6 fall = 1
meas tran t_start when eref = 0.1 fall = last
meas tran t_settle when eref = 0.01 fall = last
meas tran t_unit when eunit = 0.01 fall = last
let kick_ns = (kick_end - 2n) * 1e9
let start_ns = (t_start - 2n) * 1e9
let settle_ns = (t_settle - 2n) * 1e9
let tail_wake_ns = (t_unit - t_start) * 1e9
print kick_ns start_ns settle_ns tail_wake_ns
.endc
.end

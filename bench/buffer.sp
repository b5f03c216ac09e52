Buffer: class-AB buffer on the bias reference, into one steering replica

xbias supply 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb 0 bias_reference
xdut in out en buf_i buffer 0 class_ab_buffer
xload out vref steer_i steer_s steer_c en supply 0 ota_steer
cwire out 0 20f

* supply, the buffer's own through an ammeter; en low for 5 ns at 70 ns and for
* 20 ns at 125 ns
vsupply supply 0 {vdd}
vbuffer supply buffer 0
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd}
+ 125n {vdd} 125.1n 0 145n 0 145.1n {vdd})

* input at the level of code 7, vref at 5/24 of vdd
vin in 0 dc {vdd*(5/24-0.5/60)} pwl(0 {vdd*(5/24-0.5/60)} 1 {vdd*(5/24-0.5/60)})
vvref vref 0 {vdd*5/24}

* the rest of the reference loaded as in the block
xtaili tail_i tail_i 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
xtailq tail_q tail_q 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
vsteerq steer_q 0 0.6
vtia tia 0 0.6
vbufq buf_q 0 0.6
vship shift_ip 0 0.6
vshin shift_in 0 0.6
vshqp shift_qp 0 0.6
vshqn shift_qn 0 0.6

.control
set num_threads=1

* quiescent current and offset at code 7
op
let vdd_v = v(supply)
let level_v = v(in)
let iq_ua = i(vbuffer) * 1e6
let offset_mv = (v(out) - v(in)) * 1e3
print iq_ua offset_mv
let top_v = vdd_v / 3
echo "vdd_v $&vdd_v" > buffer_op.txt
echo "level_v $&level_v" >> buffer_op.txt
echo "top_v $&top_v" >> buffer_op.txt
set vdd = $&vdd_v
set level = $&level_v
set top = $&top_v

* rail gap and tracking from a sweep of the input over the whole supply, tracked
* from 0.1 V to 0.1 V below vdd
let track_top = vdd_v - 0.1
set track = $&track_top
dc vin 0 $vdd 5m
let error_mv = abs(v(out) - v(in)) * 1e3
meas dc track_mv max error_mv from=0.1 to=$track
meas dc low_v find v(out) at=0
meas dc high_v max v(out)
let low_gap = abs(low_v) * 1e3
let high_gap = ($vdd - high_v) * 1e3
let rail_gap_mv = (low_gap + high_gap + abs(low_gap - high_gap)) / 2
print rail_gap_mv low_gap high_gap

* power-down, with the input at vss as the ladder leaves it
alter ven dc = 0
alter vin dc = 0
op
let pd_ua = i(vbuffer) * 1e6
let out_pd_mv = v(out) * 1e3
print pd_ua out_pd_mv

* wake-up and restarts at code 7, then at the top of the trim range, the restarts
* watched for 50 ns each after the cold start's 68 ns
alter @vin[pwl] = [ 0 $level 1 $level ]
tran 100p 195n
let en_v = v(en)
let out_v = v(out)
set wr_singlescale
set wr_vecnames
wrdata buffer_level.txt en_v out_v
alter @vin[pwl] = [ 0 $top 1 $top ]
tran 100p 195n
let en_v = v(en)
let out_v = v(out)
wrdata buffer_top.txt en_v out_v

* slew of a step from vss to the top of the trim range, enabled throughout and
* settled from the operating point
alter @ven[pwl] = [ 0 $vdd 1 $vdd ]
alter @vin[pwl] = [ 0 0 2n 0 2.1n $top ]
tran 50p 37n
let in_v = v(in)
let out_v = v(out)
wrdata buffer_step.txt in_v out_v
.endc
.end

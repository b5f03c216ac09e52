Bias spread: the reference at the master line, operating point only, for the mismatch samples

xdut vdd 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb vssm bias_reference

* enabled, the master diode's return through an ammeter; the tail outputs and the
* sinks held at their operating levels
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vmaster vssm 0 0
vtaili tail_i 0 0.5
vtailq tail_q 0 0.5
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
op
let master_ua = i(vmaster) * 1e6
let ref_ua = -(i(vbufi) + i(vbufq)) / 2 * 1e6
print master_ua ref_ua
.endc
.end

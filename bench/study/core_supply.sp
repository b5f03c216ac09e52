Core supply current by block, enabled and in power-down
* The blocks of modulator_core, connected as in its schematic, each on its own
* ammeter from vdd, in the large-large state at level code 7. corner.lib is
* written by make study.

.include corner.lib
.include ../../netlist/bias_reference.spice
.include ../../netlist/level_driver_cm.spice
.include ../../netlist/level_driver_quad.spice
.include ../../netlist/ota_array.spice
.include ../../netlist/ota_tails.spice
.include ../../netlist/ota_load.spice
.include ../../netlist/ota_steer.spice
.include ../../netlist/tail_decoder.spice
.include ../../netlist/vga_ota.spice
.include ../../netlist/switch_quad.spice
.include ../../netlist/summing_tia.spice

* supply and one ammeter per block
vsupply vdd 0 1.2
vbias vdd vdd_bias 0
vdrivers vdd vdd_drivers 0
votai vdd vdd_otai 0
votaq vdd vdd_otaq 0
vquads vdd vdd_quads 0
vtia vdd vdd_tia 0
ven en 0 1.2

* blocks
xbias vdd_bias 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb 0 bias_reference
xcm vdd_drivers 0 en wakeb cm_tap vcm level_driver_cm
xquad vdd_drivers 0 en wakeb quad_tap vquad level_driver_quad
xotai in_ip in_in i_p i_n en b2 vref en wakeb vcm tail_i steer_i shift_ip shift_in
+ vdd_otai 0 vga_ota
xotaq in_qp in_qn q_p q_n en b3 vref en wakeb vcm tail_q steer_q shift_qp shift_qn
+ vdd_otaq 0 vga_ota
xquadi i_p i_n sum_p sum_n 0 wake vquad vdd_quads 0 switch_quad
xquadq q_p q_n sum_p sum_n 0 wake vquad vdd_quads 0 switch_quad
xtia sum_p sum_n out_p out_n tia en wake vquad vdd_tia 0 summing_tia

* levels, inputs and load as on the states bench
vvref vref 0 0.25
vb2 b2 0 0.24
vb3 b3 0 0.24
vbufi buf_i 0 0.6
vbufq buf_q 0 0.6
rinip in_ip 0 50
rinin in_in 0 50
rinqp in_qp 0 50
rinqn in_qn 0 50
rload out_p out_n 100

.control
set num_threads=1

* enabled, in mA
op
let bias_ma = i(vbias) * 1e3
let drivers_ma = i(vdrivers) * 1e3
let ota_i_ma = i(votai) * 1e3
let ota_q_ma = i(votaq) * 1e3
let quads_ma = i(vquads) * 1e3
let tia_ma = i(vtia) * 1e3
let total_ma = -i(vsupply) * 1e3
print bias_ma drivers_ma ota_i_ma ota_q_ma quads_ma tia_ma total_ma

* power-down, in uA
alter ven dc = 0
op
let bias_pd_ua = i(vbias) * 1e6
let drivers_pd_ua = i(vdrivers) * 1e6
let ota_i_pd_ua = i(votai) * 1e6
let ota_q_pd_ua = i(votaq) * 1e6
let quads_pd_ua = i(vquads) * 1e6
let tia_pd_ua = i(vtia) * 1e6
let total_pd_ua = -i(vsupply) * 1e6
print bias_pd_ua drivers_pd_ua ota_i_pd_ua ota_q_pd_ua quads_pd_ua tia_pd_ua total_pd_ua
.endc
.end

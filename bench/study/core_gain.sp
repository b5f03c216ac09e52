Core gain of one vector, a second deck beside the states bench
* modulator_core with in_ip alone driven through 50 ohm and the other three inputs in
* 50 ohm, both vectors large, b2 and b3 at level code 7. corner.lib is written by
* make study.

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
.include ../../netlist/modulator_core.spice

xdut in_ip in_in in_qp in_qn out_p out_n 0 0 vdd vdd b2 b2 vref vdd buf buf vdd 0
+ modulator_core
vsupply vdd 0 1.2
vvref vref 0 0.25
vb2 b2 0 0.24
vbuf buf 0 0.6
vdrive drive 0 dc 0 ac 1
rdrive drive in_ip 50
rinin in_in 0 50
rinqp in_qp 0 50
rinqn in_qn 0 50
rload out_p out_n 100

.control
set num_threads=1
ac lin 1 5.4e9 5.4e9
let one_vector_db = db((v(out_p) - v(out_n)) / v(in_ip))
print one_vector_db
.endc
.end

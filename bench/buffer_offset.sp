Buffer offset: one class-AB buffer at code 7 on an ideal bias sink

xdut in out en bias supply 0 class_ab_buffer
vsupply supply 0 {vdd}
ven en 0 {vdd}
vin in 0 {vdd*(5/24-0.5/60)}
ibias bias 0 20u
cload out 0 0.1p

.control
set num_threads=1
op
let offset_mv = (v(out) - v(in)) * 1e3
print offset_mv
.endc
.end

* Core drive: 50 ohm sources, terminations, load and control sources

xdut in_ip in_in in_qp in_qn out_p out_n b0 b1 b2_sel b3_sel b2 b3 vref en buf_i buf_q
+ core 0 modulator_core

* supply, the core's own through an ammeter
vsupply supply 0 {vdd}
vammeter supply core 0

* en and the small level are steady for .op and .ac; in .tran en rises at 2 ns, is
* low for 5 ns at 62 ns and for 20 ns at 117 ns, and b2 and b3 follow it, because
* the buffers pull them to vss in power-down
.param small_level = {vdd*(5/24 + (level_code - 7.5)/60)}
ven en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 62n {vdd} 62.1n 0 67n 0 67.1n {vdd}
+ 117n {vdd} 117.1n 0 137n 0 137.1n {vdd})
vb2 b2 0 dc {small_level} pwl(0 0 2n 0 2.1n {small_level} 62n {small_level} 62.1n 0
+ 67n 0 67.1n {small_level} 117n {small_level} 117.1n 0 137n 0 137.1n {small_level})
vb3 b3 0 dc {small_level} pwl(0 0 2n 0 2.1n {small_level} 62n {small_level} 62.1n 0
+ 67n 0 67.1n {small_level} 117n {small_level} 117.1n 0 137n 0 137.1n {small_level})

* control bits; vref follows vdd as the ladder's will
vb0 b0 0 0
vb1 b1 0 0
vb2sel b2_sel 0 0
vb3sel b3_sel 0 0
vvref vref 0 {vdd*5/24}

* the buffers' bias sinks, held as the buffers will hold them
vbufi buf_i 0 0.6
vbufq buf_q 0 0.6

* in_ip and in_qp through 50 ohm with Q 90 degrees behind I, in_in and in_qn in
* 50 ohm; 20 mV for .tran keeps the core linear, as its .ac phasors assume
.param drive_amplitude = 0.02
.csparam drive_v = {drive_amplitude}
vdrivei drive_i 0 dc 0 ac 1 0 sin(0 {drive_amplitude} 5.4g 0 0 0)
vdriveq drive_q 0 dc 0 ac 1 -90 sin(0 {drive_amplitude} 5.4g 0 0 -90)
rdrivei drive_i in_ip 50
rdriveq drive_q in_qp 50
rtermi in_in 0 50
rtermq in_qn 0 50

* 100 ohm across the outputs
rload out_p out_n 100

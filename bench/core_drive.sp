* Core drive: 50 ohm sources, terminations, load and control sources

xdut in_ip in_in in_qp in_qn out_p out_n b0 b1 b2_sel b3_sel b2 b3 vref en buf_i buf_q
+ core 0 modulator_core

* supply, the core's own through an ammeter
vsupply supply 0 {vdd}
vammeter supply core 0
ven en 0 {vdd}

* control bits and levels; vref and the small level follow vdd as the ladder will
vb0 b0 0 0
vb1 b1 0 0
vb2sel b2_sel 0 0
vb3sel b3_sel 0 0
vvref vref 0 {vdd*5/24}
vb2 b2 0 {vdd*(5/24 + (level_code - 7.5)/60)}
vb3 b3 0 {vdd*(5/24 + (level_code - 7.5)/60)}

* the buffers' bias sinks, held as the buffers will hold them
vbufi buf_i 0 0.6
vbufq buf_q 0 0.6

* in_ip and in_qp through 50 ohm with Q 90 degrees behind I, in_in and in_qn in 50 ohm
vdrivei drive_i 0 dc 0 ac 1 0
vdriveq drive_q 0 dc 0 ac 1 -90
rdrivei drive_i in_ip 50
rdriveq drive_q in_qp 50
rtermi in_in 0 50
rtermq in_qn 0 50

* 100 ohm across the outputs
rload out_p out_n 100

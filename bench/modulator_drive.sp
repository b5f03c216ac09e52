* Modulator drive: 50 ohm sources, terminations, load and control sources

xdut block 0 en b0 b1 b2_sel b3_sel t0 t1 t2 t3 in_ip in_in in_qp in_qn out_p out_n
+ modulator

* supply, the block's own through an ammeter
vsupply supply 0 {vdd}
.csparam supply_v = {vdd}
vammeter supply block 0

* en is steady for .op and .ac; in .tran it rises at 2 ns, is low for 5 ns at 58 ns
* and for 20 ns at 109 ns. Each high segment outlasts the row that reads it (50 ns
* cold, 40 ns restarts) by the 20 carrier periods that the envelope's final value takes.
* The wakeup deck sets en_low to 1 for a .tran with en high throughout.
.param en_low = 0
ven en 0 dc {vdd} pwl(0 {vdd * en_low} 2n {vdd * en_low} 2.1n {vdd} 58n {vdd}
+ 58.1n {vdd * en_low} 63n {vdd * en_low} 63.1n {vdd}
+ 109n {vdd} 109.1n {vdd * en_low} 129n {vdd * en_low} 129.1n {vdd})

* control bits, and the trim code t3 to t0 as 1.2 V CMOS levels
.param trim_t0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_t1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_t2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_t3 = {floor(trim_code / 8)}
vb0 b0 0 0
vb1 b1 0 0
vb2sel b2_sel 0 0
vb3sel b3_sel 0 0
vt0 t0 0 {vdd * trim_t0}
vt1 t1 0 {vdd * trim_t1}
vt2 t2 0 {vdd * trim_t2}
vt3 t3 0 {vdd * trim_t3}

* in_ip and in_qp through 50 ohm with Q 90 degrees behind I, in_in and in_qn in
* 50 ohm; 20 mV for .tran keeps the block linear, as its .ac phasors assume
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

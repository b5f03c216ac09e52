Levels: input and quad level drivers from power-down, restarts and static level

xbias supply 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb 0 bias_reference
xcm drivers 0 en wakeb cm_tap cm_out level_driver_cm
xquad drivers 0 en wakeb quad_tap quad_out level_driver_quad
xotai pad_ip pad_in chan_ip chan_in 0 b2 vref en wakeb vcm tail_i steer_i shift_ip
+ shift_in supply 0 vga_ota
xotaq pad_qp pad_qn chan_qp chan_qn 0 b2 vref en wakeb vcm tail_q steer_q shift_qp
+ shift_qn supply 0 vga_ota

* supply, the drivers' own through an ammeter; en low for 5 ns at 100 ns and for
* 20 ns at 155 ns
vsupply supply 0 {vdd}
vdrivers supply drivers 0
ven en 0 dc 0 pwl(0 0 2n 0 2.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd}
+ 155n {vdd} 155.1n 0 175n 0 175.1n {vdd})

* driver outputs through ammeters onto the level nets
vmcm cm_out vcm 0
vmquad quad_out vquad 0

* pads in 50 ohm, both OTAs in the small state, control levels from the bench
rpip pad_ip 0 50
rpin pad_in 0 50
rpqp pad_qp 0 50
rpqn pad_qn 0 50
vvref vref 0 {vdd*5/24}
vb2 b2 0 {vdd*5/24}

* quad channel feeds of 2 kohm, shorted by nmos while the window is open
xrip vquad chan_ip 0 rppd w=1e-6 l=7.5e-6
xrin vquad chan_in 0 rppd w=1e-6 l=7.5e-6
xrqp vquad chan_qp 0 rppd w=1e-6 l=7.5e-6
xrqn vquad chan_qn 0 rppd w=1e-6 l=7.5e-6
xwip vquad wake chan_ip 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwin vquad wake chan_in 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwqp vquad wake chan_qp 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwqn vquad wake chan_qn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* TIA input stand-ins: 2 pF whose far side rises to 0.6 V in 5 ns at each enable
xrsp vquad sum_p 0 rppd w=1e-6 l=7.5e-6
xrsn vquad sum_n 0 rppd w=1e-6 l=7.5e-6
xwsp vquad wake sum_p 0 sg13_lv_nmos w=2u l=0.13u ng=1
xwsn vquad wake sum_n 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcsp sum_p tia_in cap_cmim w=36.5e-6 l=36.5e-6
xcsn sum_n tia_in cap_cmim w=36.5e-6 l=36.5e-6
vtiain tia_in 0 pwl(0 0 2n 0 7n 0.6 100n 0.6 105n 0 110n 0.6 155n 0.6 160n 0 175n 0 180n 0.6)

* the rest of the reference's sinks held at 0.6 V
vtia tia 0 0.6
vbufi buf_i 0 0.6
vbufq buf_q 0 0.6

.control
set num_threads=1

* power-down current of both drivers
op
let pd_ua = i(vdrivers) * 1e6
let vdd_v = v(supply)
echo "vdd_v $&vdd_v" > levels_op.txt
echo "pd_ua $&pd_ua" >> levels_op.txt

* cold start, then restarts after 5 and 20 ns of power-down, each watched for 50 ns;
* the cold segment keeps its 98 ns, because at ss_m40 and 1.08 V vquad still creeps
* by 0.1 % at 60 ns
tran 50p 225n
meas tran tap_cm_v avg v(cm_tap) from=90n to=100n
meas tran vcm_v avg v(vcm) from=90n to=100n
meas tran tap_quad_v avg v(quad_tap) from=90n to=100n
meas tran vquad_v avg v(vquad) from=90n to=100n
echo "tap_cm_v $&tap_cm_v" >> levels_op.txt
echo "vcm_v $&vcm_v" >> levels_op.txt
echo "tap_quad_v $&tap_quad_v" >> levels_op.txt
echo "vquad_v $&vquad_v" >> levels_op.txt
let en_v = v(en)
let wake_v = v(wake)
let vcm_v = v(vcm)
let vquad_v = v(vquad)
let cm_ma = i(vmcm) * 1e3
let quad_ma = i(vmquad) * 1e3
set wr_singlescale
set wr_vecnames
wrdata levels_tran.txt en_v wake_v vcm_v vquad_v cm_ma quad_ma
.endc
.end

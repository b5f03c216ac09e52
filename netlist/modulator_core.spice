* Modulator core

* The OTAs' outputs, the switch channels and the TIA inputs each sit at their own
* DC level, with cap_cmim between them. vref, b2 and b3 come from the trim ladder
* and the buffers, which sit outside the core; buf_i and buf_q are the reference's
* bias sinks for those buffers.
.subckt modulator_core in_ip in_in in_qp in_qn out_p out_n b0 b1 b2_sel b3_sel b2 b3
+ vref en buf_i buf_q vdd vss

* reference and levels
xbias vdd vss en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb vss bias_reference
xcm vdd vss en wakeb cm_tap vcm level_driver_cm
xquad vdd vss en wakeb quad_tap vquad level_driver_quad

* transconductors
xotai in_ip in_in i_p i_n b2_sel b2 vref en wakeb vcm tail_i steer_i shift_ip
+ shift_in vdd vss vga_ota
xotaq in_qp in_qn q_p q_n b3_sel b3 vref en wakeb vcm tail_q steer_q shift_qp
+ shift_qn vdd vss vga_ota

* polarity quads onto the summing nodes
xquadi i_p i_n sum_p sum_n b0 wake vquad vdd vss switch_quad
xquadq q_p q_n sum_p sum_n b1 wake vquad vdd vss switch_quad

* summing TIA
xtia sum_p sum_n out_p out_n tia en wake vquad vdd vss summing_tia
.ends

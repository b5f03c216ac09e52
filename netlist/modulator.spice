* Vector-sum modulator: the core, the trim ladder and the two class-AB buffers

* Ports as the plan's table gives them. b2, b3, vref, i_p, i_n, q_p, q_n, sum_p and
* sum_n are nets of this cell or of modulator_core, which benches probe as
* v(xdut.b2) or v(xdut.xcore.i_p).
.subckt modulator vdd vss en b0 b1 b2_sel b3_sel t0 t1 t2 t3 in_ip in_in in_qp
+ in_qn out_p out_n

* core: OTAs, quads, summing TIA, bias reference and level drivers; buf_i and buf_q
* are the reference's sinks that bias the buffers
xcore in_ip in_in in_qp in_qn out_p out_n b0 b1 b2_sel b3_sel b2 b3 vref en buf_i
+ buf_q vdd vss modulator_core

* trim ladder: vref and the tap of code t3 to t0
xladder vdd vss en t0 t1 t2 t3 tap vref trim_ladder

* one buffer for each gain-control net
xbufi tap b2 en buf_i vdd vss class_ab_buffer
xbufq tap b3 en buf_q vdd vss class_ab_buffer
.ends

* Summing TIA

* Each side is a common-gate stage, AC-coupled into a shunt-feedback stage. The
* common-gate input holds the summing nodes low in impedance, so the current of
* one quad is not lost into the other OTA's output, and the shunt stage gives the
* current gain into the 100 ohm load. Every current is a mirror of the reference's
* 50 uA. In power-down the pmos header is off, the pmos line is pulled to vdd and
* the input sinks are cut at their sources.
.subckt summing_tia sum_p sum_n out_p out_n tia en wake vquad vdd vss

* enable inverter
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* header
xhead top enb vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30

* pmos line from the reference's 50 uA, pulled to vdd in power-down
xdiode tia tia top vdd sg13_lv_pmos w=4u l=0.26u ng=1
xpull tia en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* nmos line of the input sinks, 50 uA
xnfeed nb tia top vdd sg13_lv_pmos w=4u l=0.26u ng=1
xndiode nb nb vss vss sg13_lv_nmos w=4u l=0.26u ng=1

* common-gate bias: a replica at 50 uA on rppd sets the inputs near 0.34 V
xrfeed cg tia top vdd sg13_lv_pmos w=4u l=0.26u ng=1
xrep cg cg rs vss sg13_lv_nmos w=3u l=0.13u ng=1
xrrep rs vss vss rppd w=1e-6 l=31e-6

* common-gate inputs, each gate fed from the other side's input so that the
* differential transconductance doubles; the sinks' cut switches keep the
* common-gate devices from leaking with vdd across them in power-down
xsinkp src_p nb sink_p vss sg13_lv_nmos w=48u l=0.26u ng=12
xsinkn src_n nb sink_n vss sg13_lv_nmos w=48u l=0.26u ng=12
xcutp sink_p en vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xcutn sink_n en vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xcgp mid_p gcg_p src_p vss sg13_lv_nmos w=36u l=0.13u ng=12
xcgn mid_n gcg_n src_n vss sg13_lv_nmos w=36u l=0.13u ng=12
xcxp src_n gcg_p cap_cmim w=18e-6 l=18e-6
xcxn src_p gcg_n cap_cmim w=18e-6 l=18e-6
xrgp cg gcg_p vss rppd w=0.5e-6 l=20e-6
xrgn cg gcg_n vss rppd w=0.5e-6 l=20e-6
xrxp top mid_p vss rppd w=2e-6 l=6e-6
xrxn top mid_n vss rppd w=2e-6 l=6e-6

* coupling into the shunt stages
xccp mid_p gate_p cap_cmim w=18e-6 l=18e-6
xccn mid_n gate_n cap_cmim w=18e-6 l=18e-6

* shunt-feedback stages and their pmos loads
xloadp out_p tia top vdd sg13_lv_pmos w=104u l=0.26u ng=26
xloadn out_n tia top vdd sg13_lv_pmos w=104u l=0.26u ng=26
xmp out_p gate_p vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xmn out_n gate_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xrfp out_p gate_p vss rppd w=2e-6 l=60e-6
xrfn out_n gate_n vss rppd w=2e-6 l=60e-6

* input coupling from the summing nodes, which sit at the quad level
xcinp sum_p src_p cap_cmim w=36.5e-6 l=36.5e-6
xcinn sum_n src_n cap_cmim w=36.5e-6 l=36.5e-6
xfeedp vquad sum_p vss rppd w=1e-6 l=7.5e-6
xfeedn vquad sum_n vss rppd w=1e-6 l=7.5e-6

* feed shorts while the wake window is open
xwakep vquad wake sum_p vss sg13_lv_nmos w=2u l=0.13u ng=1
xwaken vquad wake sum_n vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends

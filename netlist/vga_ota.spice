* Variable-gain OTA

* Units 1 to 5 have no tail on their crossed pairs, whose sources are left open.
.subckt vga_ota in_p in_n out_p out_n b2_sel b2 vref en wakeb vcm tail steer shift_p
+ shift_n vdd vss

* input coupling and common-mode feed
xcinp in_p gate_p cap_cmim w=25.8e-6 l=25.8e-6
xcinn in_n gate_n cap_cmim w=25.8e-6 l=25.8e-6
xrcmp gate_p vcm vss rppd w=1e-6 l=7.2e-6
xrcmn gate_n vcm vss rppd w=1e-6 l=7.2e-6

* feed shorts while the wake window is open, so the input capacitors charge at the
* driver's rate; pmos because vcm sits 0.11 V below vdd
xwakep gate_p wakeb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwaken gate_n wakeb vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1

* pairs, tails and loads
xarray gate_p gate_n drain_p drain_n tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8
+ open1 open2 open3 open4 open5 cross6 cross7 cross8 vss ota_array
xtails tail steer_s steer_c en large small tail1 tail2 tail3 tail4 tail5 tail6 tail7
+ tail8 cross6 cross7 cross8 vss ota_tails
xload drain_p drain_n shift_p shift_n vdd vss ota_load

* trim replica and switch decoder
xsteer b2 vref steer steer_s steer_c en vdd vss ota_steer
xdecoder en b2_sel large small vdd vss tail_decoder

* output coupling towards the quad
xcoutp drain_p out_p cap_cmim w=36.5e-6 l=36.5e-6
xcoutn drain_n out_n cap_cmim w=36.5e-6 l=36.5e-6
.ends

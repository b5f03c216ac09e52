VGA OTA: transconductance, trim levels, steering, levels and margins at 5.4 GHz

xbias supply 0 en tail_i tail_q steer_i steer_q tia buf_i buf_q shift_ip shift_in
+ shift_qp shift_qn cm_tap quad_tap wake wakeb 0 bias_reference
xcm supply 0 en wakeb cm_tap vcm level_driver_cm
xdut in_p in_n out_p out_n b2_sel b2 vref en wakeb vcm tail_i steer_i shift_ip
+ shift_in vota 0 vga_ota

* supply, the OTA's own through an ammeter
vsupply supply 0 {vdd}
vammeter supply vota 0
ven en 0 {vdd}
vsel b2_sel 0 {vdd}

* control levels until the ladder exists: vref at 5/24 of vdd, taps vdd/60 apart
vvref vref 0 {vdd*5/24}
vb2 b2 0 {vdd*5/24}

* in_p driven through 50 ohm, in_n terminated
vdrive drive 0 dc 0 ac 1
rdrive drive in_p 50
rterm in_n 0 50

* quad and TIA stand-in: 180 ohm to the quad channel level
vprobep out_p standp 0
vproben out_n standn 0
rstandp standp quad 180
rstandn standn quad 180
vquadlevel quad 0 0.25

* the Q half of the bias reference, loaded as in the block
xtailq tail_q tail_q 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
vsteerq steer_q 0 0.6
vtia tia 0 0.6
vbufi buf_i 0 0.6
vbufq buf_q 0 0.6
vshqp shift_qp 0 0.6
vshqn shift_qn 0 0.6

* gauges: one device of each kind at the bias of its twin in the OTA, so that
* the saturation voltage is read without probing a drawn cell's devices
egtail gtd 0 xdut.xtails.n1 0 1
egtailg gtg 0 tail_i 0 1
xgtail gtd gtg 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
egpaird gpd 0 xdut.drain_n 0 1
egpairg gpg 0 xdut.gate_p 0 1
egpairs gps 0 xdut.tail1 0 1
xgpair gpd gpg gps 0 sg13_lv_nmos w=6u l=0.13u ng=4
egloadd gld 0 xdut.drain_p 0 1
egloadg glg 0 shift_ip 0 1
xgload gld glg supply supply sg13_lv_pmos w=32u l=0.13u ng=8
egsteers gss 0 xdut.steer_s 0 1
xgsteers gss gss 0 0 sg13_lv_nmos w=20u l=1.5u ng=4
egsteerc gsc 0 xdut.steer_c 0 1
xgsteerc gsc gsc 0 0 sg13_lv_nmos w=20u l=1.5u ng=4

.control
set num_threads=1

* operating point of the large state at vref
op
let vdd_v = v(supply)
let vref_v = v(vref)
let ota_ma = i(vammeter) * 1e3
let out_p_v = v(xdut.drain_p)
let out_n_v = v(xdut.drain_n)
let load_margin_v = (v(supply) - v(xdut.drain_p)) - @n.xgload.nsg13_lv_pmos[vdss]
let pair_margin_v = (v(xdut.drain_n) - v(xdut.tail1)) - @n.xgpair.nsg13_lv_nmos[vdss]
let tail_margin_v = v(xdut.xtails.n1) - @n.xgtail.nsg13_lv_nmos[vdss]
echo "ota_ma $&ota_ma" > vga_ota_op.txt
echo "out_p_v $&out_p_v" >> vga_ota_op.txt
echo "out_n_v $&out_n_v" >> vga_ota_op.txt
echo "load_margin_v $&load_margin_v" >> vga_ota_op.txt
echo "pair_margin_v $&pair_margin_v" >> vga_ota_op.txt
echo "tail_margin_v $&tail_margin_v" >> vga_ota_op.txt
set vddv = "$&vdd_v"
set vrefv = "$&vref_v"
shell rm -f vga_ota_levels.txt

* sixteen ladder levels: the large state, with the branches read at its operating
* point, then the small state
set code = 0
repeat 16
  let level = $vrefv + ($code - 7.5) * $vddv / 60
  set levelv = "$&level"
  alter vb2 dc = $levelv
  alter vsel dc = $vddv
  ac lin 1 5.4e9 5.4e9
  let straight = @n.xgsteers.nsg13_lv_nmos[ids]
  let crossed = @n.xgsteerc.nsg13_lv_nmos[ids]
  set branches = "$&straight $&crossed"
  let gm = (i(vprobep) - i(vproben)) / (v(in_p) - v(in_n))
  let lr = real(gm)
  let li = imag(gm)
  set large = "$&lr $&li"
  alter vsel dc = 0
  ac lin 1 5.4e9 5.4e9
  let gm = (i(vprobep) - i(vproben)) / (v(in_p) - v(in_n))
  let sr = real(gm)
  let si = imag(gm)
  echo "$code $levelv $branches $large $&sr $&si" >> vga_ota_levels.txt
  let next = $code + 1
  set code = "$&next"
end

* power-down
alter ven dc = 0
op
let ota_pd_ua = i(vammeter) * 1e6
echo "ota_pd_ua $&ota_pd_ua" >> vga_ota_op.txt
.endc
.end

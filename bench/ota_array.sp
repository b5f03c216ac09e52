OTA input array transconductance at 5.4 GHz
* ideal tails and an AC-grounded load; the control block switches the tails with
* alter on the current sources, so every state is solved on one mismatch draw

xdut inp inn outp outn tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8 0 ota_array

* input common mode and differential drive of 1 V
vcm cm 0 0.8
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180

* drains held at the load's level
voutp outp 0 0.65
voutn outn 0 0.65

* tails of the large state
itail1 tail1 0 200u
itail2 tail2 0 200u
itail3 tail3 0 200u
itail4 tail4 0 200u
itail5 tail5 0 200u
itail6 tail6 0 200u
itail7 tail7 0 200u
itail8 tail8 0 200u
icross1 cross1 0 0
icross2 cross2 0 0
icross3 cross3 0 0
icross4 cross4 0 0
icross5 cross5 0 0
icross6 cross6 0 0
icross7 cross7 0 0
icross8 cross8 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* large state: all eight straight tails on
ac lin 1 5.4e9 5.4e9
let gm = (i(voutp) - i(voutn))
wrdata ota_array_large.txt gm

* small state: three fixed and two switched straight, two switched crossed, trim split
alter itail6 dc=0
alter itail7 dc=0
alter icross6 dc=200u
alter icross7 dc=200u
alter itail8 dc=100u
alter icross8 dc=100u
ac lin 1 5.4e9 5.4e9
let gm = (i(voutp) - i(voutn))
wrdata ota_array_small.txt gm
.endc
.end

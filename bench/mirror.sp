Mirror cases: output current against the drawn ratio of one

xsmall ref_small out_small1 out_small2 0 mirror_small
xmedium ref_medium out_medium1 out_medium2 out_medium3 out_medium4 0 mirror_medium
xlarge ref_large out_large1 out_large2 out_large3 out_large4 out_large5 out_large6
+ out_large7 out_large8 out_large9 0 mirror_large

* reference currents, near the current density of the OTA tails
vsupply supply 0 {vdd}
iref_small supply feed_small dc 30u
iref_medium supply feed_medium dc 50u
iref_large supply feed_large dc 200u
vref_small feed_small ref_small 0
vref_medium feed_medium ref_medium 0
vref_large feed_large ref_large 0

* every output held at its reference's drain voltage through an ammeter
esmall hold_small 0 ref_small 0 1
emedium hold_medium 0 ref_medium 0 1
elarge hold_large 0 ref_large 0 1
vsmall1 hold_small out_small1 0
vsmall2 hold_small out_small2 0
vmedium1 hold_medium out_medium1 0
vmedium2 hold_medium out_medium2 0
vmedium3 hold_medium out_medium3 0
vmedium4 hold_medium out_medium4 0
vlarge1 hold_large out_large1 0
vlarge2 hold_large out_large2 0
vlarge3 hold_large out_large3 0
vlarge4 hold_large out_large4 0
vlarge5 hold_large out_large5 0
vlarge6 hold_large out_large6 0
vlarge7 hold_large out_large7 0
vlarge8 hold_large out_large8 0
vlarge9 hold_large out_large9 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one-point sweep, so that wrdata writes a header and one line
dc iref_small 30u 30u 1u
wrdata mirror_small.txt i(vref_small) i(vsmall1) i(vsmall2)
wrdata mirror_medium.txt i(vref_medium) i(vmedium1) i(vmedium2) i(vmedium3) i(vmedium4)
wrdata mirror_large.txt i(vref_large) i(vlarge1) i(vlarge2) i(vlarge3) i(vlarge4) i(vlarge5) i(vlarge6) i(vlarge7) i(vlarge8) i(vlarge9)
.endc
.end

Quad switch on-resistance
* One switch of switch_quad with its channel at the quad level of 0.25 V and its gate
* at 1.2 V, then at 1.08 V. corner.lib is written by make study.

.include corner.lib

vgate gate 0 1.2
vchannel channel 0 0.25
vmeter drain channel 0
xswitch drain gate channel 0 sg13_lv_nmos w=20u l=0.13u ng=4

.control
set num_threads=1
op
let ron_ohm = 1 / @n.xswitch.nsg13_lv_nmos[gds]
print ron_ohm
alter vgate dc = 1.08
op
let ron_low_supply_ohm = 1 / @n.xswitch.nsg13_lv_nmos[gds]
print ron_low_supply_ohm
.endc
.end

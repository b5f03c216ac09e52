* OTA input array

* one unit pair; straight sends the inp device to outn
.subckt ota_array_straight inp inn outp outn tail vss
xa outn inp tail vss sg13_lv_nmos w=6u l=0.13u ng=4
xb outp inn tail vss sg13_lv_nmos w=6u l=0.13u ng=4
xdummy1 tail tail tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdummy2 tail tail tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends

.subckt ota_array_crossed inp inn outp outn tail vss
xa outp inp tail vss sg13_lv_nmos w=6u l=0.13u ng=4
xb outn inn tail vss sg13_lv_nmos w=6u l=0.13u ng=4
xdummy1 tail tail tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xdummy2 tail tail tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends

.subckt ota_array inp inn outp outn tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8 vss
xtail1 inp inn outp outn tail1 vss ota_array_straight
xtail2 inp inn outp outn tail2 vss ota_array_straight
xtail3 inp inn outp outn tail3 vss ota_array_straight
xtail4 inp inn outp outn tail4 vss ota_array_straight
xtail5 inp inn outp outn tail5 vss ota_array_straight
xtail6 inp inn outp outn tail6 vss ota_array_straight
xtail7 inp inn outp outn tail7 vss ota_array_straight
xtail8 inp inn outp outn tail8 vss ota_array_straight
xcross1 inp inn outp outn cross1 vss ota_array_crossed
xcross2 inp inn outp outn cross2 vss ota_array_crossed
xcross3 inp inn outp outn cross3 vss ota_array_crossed
xcross4 inp inn outp outn cross4 vss ota_array_crossed
xcross5 inp inn outp outn cross5 vss ota_array_crossed
xcross6 inp inn outp outn cross6 vss ota_array_crossed
xcross7 inp inn outp outn cross7 vss ota_array_crossed
xcross8 inp inn outp outn cross8 vss ota_array_crossed
.ends

# Level driver crossings of passives against transistors

source [file join $root bench levels.tcl]
source [file join $root tests crossing.tcl]

foreach crossing {{ss bcs bcs -40} {ss bcs bcs 125} {ff wcs wcs -40} {ff wcs wcs 125}} {
    lassign $crossing mos res cap temp
    set name levels_crossing_${mos}_res_${res}_[string map {- m} $temp]
    check $name [list apply {{mos res cap temp} {
        set cells {bias_reference level_driver_cm level_driver_quad ota_array ota_tails
            ota_load ota_steer tail_decoder vga_ota}
        set folder [crossing_run levels $cells $mos $res $cap $temp]
        crossing_rows [levels::figures $folder] [crossing_limits levels 8]
    }} $mos $res $cap $temp]
}

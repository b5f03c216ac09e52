# VGA OTA crossings of passives against transistors

source [file join $root bench vga_ota.tcl]
source [file join $root tests crossing.tcl]

foreach crossing {{ss bcs bcs -40} {ss bcs bcs 125} {ff wcs wcs -40} {ff wcs wcs 125}} {
    lassign $crossing mos res cap temp
    set name vga_ota_crossing_${mos}_res_${res}_[string map {- m} $temp]
    check $name [list apply {{mos res cap temp} {
        set cells {bias_reference level_driver_cm ota_array ota_tails ota_load ota_steer
            tail_decoder vga_ota}
        set folder [crossing_run vga_ota $cells $mos $res $cap $temp]
        crossing_rows [vga_ota::figures $folder] [crossing_limits vga_ota 5]
    }} $mos $res $cap $temp]
}

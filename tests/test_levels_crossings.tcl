# Level driver crossings of passives against transistors

source [file join $root bench levels.tcl]
source [file join $root tests crossing.tcl]

crossing_checks levels {bias_reference level_driver_cm level_driver_quad ota_array ota_tails
    ota_load ota_steer tail_decoder vga_ota} levels::figures 8

# VGA OTA crossings of passives against transistors

source [file join $root bench vga_ota.tcl]
source [file join $root tests crossing.tcl]

crossing_checks vga_ota {bias_reference level_driver_cm ota_array ota_tails ota_load ota_steer
    tail_decoder vga_ota} vga_ota::figures 5

# Class-AB buffer crossings of passives against transistors

source [file join $root bench buffer.tcl]
source [file join $root tests crossing.tcl]

proc buffer_crossing_figures {folder} {
    return [dict merge [crossing_printed $folder] [buffer::figures $folder]]
}

crossing_checks buffer {bias_reference ota_steer class_ab_buffer} buffer_crossing_figures 8

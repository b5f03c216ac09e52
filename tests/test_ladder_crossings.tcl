# Trim ladder crossings of passives against transistors

source [file join $root bench ladder.tcl]
source [file join $root tests crossing.tcl]

proc ladder_crossing_figures {folder} {
    return [dict merge [crossing_printed $folder] [ladder::figures $folder]]
}

crossing_checks ladder {trim_ladder class_ab_buffer ota_steer} ladder_crossing_figures 8

# Bias reference crossings of passives against transistors

source [file join $root tests crossing.tcl]

crossing_checks bias {bias_reference ota_tails} crossing_printed 7

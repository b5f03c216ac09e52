# Modulator benches at a crossing of passives against transistors, in plain ngspice

set bench [file dirname [file normalize [info script]]]
set root [file dirname $bench]
if {[llength $argv] != 6 || [lindex $argv 0] ni {states trim wakeup powerdown}} {
    error "modulator_crossing: usage: tclsh bench/modulator_crossing.tcl states|trim|wakeup|powerdown mos res cap temp code_corner"
}
lassign $argv mode mos res cap temp code_corner
source [file join $bench plain.tcl]
set folder [file join $root build crossings modulator_${mode}_${mos}_${res}_$temp]
plain::folder $folder

# header of the crossing's libraries
set handle [open [file join $folder header.spice] w]
plain::header $handle $mos $res $cap $temp
close $handle

# every schematic that the block holds
set handle [open [file join $folder cells.spice] w]
foreach cell {bias_reference level_driver_cm level_driver_quad ota_array ota_tails ota_load
        ota_steer tail_decoder vga_ota switch_quad summing_tia modulator_core trim_ladder
        class_ab_buffer modulator} {
    set source [open [file join $root netlist $cell.spice]]
    puts $handle [read $source]
    close $source
}
close $handle

# run the bench with the trim code of the named corner
puts "modulator_crossing: $mode at mos_$mos, res_$res, cap_$cap, $temp C, code of $code_corner"
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
set env(SIGNOFF_CORNER) $code_corner
set env(SIGNOFF_SEED) ""
exec tclsh [file join $bench modulator.tcl] $mode >@stdout 2>@stderr

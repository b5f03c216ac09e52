# Write the modulator's split deck: the block with the core's instances inlined and
# each instance fed from vdd through its own ammeter, so that the supply and the
# power-down current can be read branch by branch. Usage: tclsh split.tcl DECK

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Body and ports of one subcircuit, joined across continuation lines
proc subckt {path name} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match "+*" $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set body {}
    set ports {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside && [string match -nocase "x*" [lindex $words 0]]} {
            lappend body $words
        }
    }
    error "split: no subcircuit $name in $path"
}

lassign [subckt [file join $root netlist modulator.spice] modulator] ports top
lassign [subckt [file join $root netlist modulator_core.spice] modulator_core] core_ports core

# inline the core, whose ports are the nets of its instance line
set instances {}
foreach words $top {
    if {[lindex $words end] eq "modulator_core"} {
        if {[lrange $words 1 end-1] ne $core_ports} {
            error "split: xcore's nets '[lrange $words 1 end-1]' are not the core's ports"
        }
        set instances [concat $instances $core]
    } else {
        lappend instances $words
    }
}

set deck [lindex $argv 0]
set handle [open $deck w]
puts $handle "Modulator split: supply and power-down current of each instance"
puts $handle "* Written by bench/study/split.tcl from netlist/modulator.spice and"
puts $handle "* netlist/modulator_core.spice; corner.lib is written by make study."
puts $handle ""
puts $handle ".include corner.lib"
foreach cell {bias_reference level_driver_cm level_driver_quad ota_array ota_tails ota_load
        ota_steer tail_decoder vga_ota switch_quad summing_tia trim_ladder class_ab_buffer} {
    puts $handle ".include ../../netlist/$cell.spice"
}
puts $handle ""
set names {}
foreach words $instances {
    set name [lindex $words 0]
    set nets [lrange $words 1 end-1]
    set count [llength [lsearch -all -exact $nets vdd]]
    if {$count != 1} {
        error "split: $name has $count vdd pins, expected one"
    }
    set nets [lreplace $nets [lsearch -exact $nets vdd] [lsearch -exact $nets vdd] vdd_$name]
    puts $handle "$name [join $nets] [lindex $words end]"
    puts $handle "v$name vdd vdd_$name 0"
    lappend names $name
}
puts $handle {
* supply, controls at code 7 (t0 to t2 high), drives through 50 ohm
vsupply vdd 0 1.2
vss vss 0 0
ven en 0 1.2
vb0 b0 0 0
vb1 b1 0 0
vb2sel b2_sel 0 1.2
vb3sel b3_sel 0 1.2
vt0 t0 0 1.2
vt1 t1 0 1.2
vt2 t2 0 1.2
vt3 t3 0 0
rdrivei in_ip 0 50
rdriveq in_qp 0 50
rtermi in_in 0 50
rtermq in_qn 0 50
rload out_p out_n 100
.option noopiter

.control
set num_threads=1}
foreach {mode label scale unit} {large "both vectors large" 1e3 ma small "both vectors small" 1e3 ma
        off "en low, state 0000" 1e6 ua} {
    puts $handle "* $label"
    switch -- $mode {
        small { puts $handle "alter vb2sel dc = 0\nalter vb3sel dc = 0" }
        off { puts $handle "alter ven dc = 0" }
    }
    puts $handle "op"
    foreach name $names {
        puts $handle "let value = i(v$name) * $scale"
        puts $handle "echo \"${mode}_${name}_$unit = \$&value\""
    }
    puts $handle "let value = -i(vsupply) * $scale"
    puts $handle "echo \"${mode}_total_$unit = \$&value\""
}
puts $handle ".endc\n.end"
close $handle

# Buffer measure cases

set ln100 [expr {log(100.0)}]

# en crosses half of vdd at 5, 75 and 165 ns rising and at 65 and 135 ns falling,
# on 1 ns edges
set rises {5.0 75.0 165.0}
set falls {65.0 135.0}

# Evaluate en at a time
proc enable_at {time} {
    global rises falls
    set level 0.0
    foreach rise $rises fall [concat $falls 1e9] {
        if {$time >= $rise - 0.5 && $time <= $fall + 0.5} {
            set level 1.2
            if {$time < $rise + 0.5} {
                set level [expr {1.2 * ($time - $rise + 0.5)}]
            } elseif {$time > $fall - 0.5} {
                set level [expr {1.2 * ($fall + 0.5 - $time)}]
            }
        }
    }
    return $level
}

# Evaluate the output: an approach to final from zero with the segment's time
# constant, cut to final 45 ns after the rise, and zero while en is low; a time
# constant of "never" holds it at zero
proc output_at {final taus time} {
    global rises falls
    foreach rise $rises fall [concat $falls 1e9] tau $taus {
        if {$time >= $rise && $time <= $fall} {
            if {$tau eq "never"} {
                return 0.0
            }
            if {$time - $rise >= 45.0} {
                return $final
            }
            return [expr {$final * (1.0 - exp(-($time - $rise) / $tau))}]
        }
    }
    return 0.0
}

# Write a wake-up record every 0.5 ns to 225 ns, with a sample at each entry
# into the 1 % band
proc write_wake {path final taus} {
    global rises ln100
    set times {}
    for {set step 0} {$step <= 450} {incr step} {
        lappend times [expr {$step / 2.0}]
    }
    foreach rise $rises tau $taus {
        if {$tau ne "never"} {
            lappend times [expr {$rise + $tau * $ln100}]
        }
    }
    set handle [open $path w]
    puts $handle " time en_v out_v"
    foreach time [lsort -real -unique $times] {
        puts $handle [format " %.8e %.8e %.8e" [expr {$time * 1e-9}] [enable_at $time] \
            [output_at $final $taus $time]]
    }
    close $handle
}

# Write a step record every 0.5 ns to the end time: the input steps from 0 to top at 20 ns,
# the output ramps from start at 20.1 ns with the slope in V/us up to top
proc write_step {path top slope start {end 80.0} {input 1}} {
    set handle [open $path w]
    puts $handle " time in_v out_v"
    set times {20.1}
    for {set step 0} {$step <= int($end * 2)} {incr step} {
        lappend times [expr {$step / 2.0}]
    }
    foreach time [lsort -real $times] {
        set in [expr {$input && $time >= 20.05 ? $top : 0.0}]
        set out $start
        if {$time > 20.1} {
            set out [expr {min($top, $start + $slope * 1e-3 * ($time - 20.1))}]
        }
        puts $handle [format " %.8e %.8e %.8e" [expr {$time * 1e-9}] $in $out]
    }
    close $handle
}

# Write one case folder from a dict of its settings
proc write_case {name settings} {
    set case [dict merge {
        op {vdd_v 1.2 level_v 0.24 top_v 0.4}
        level {0.24 {3.0 2.0 2.5}}
        top {0.4 {4.0 3.0 3.5}}
        step {0.4 50.0 0.0}
    } $settings]
    file delete -force $name
    file mkdir $name
    set handle [open [file join $name buffer_op.txt] w]
    dict for {key value} [dict get $case op] {
        puts $handle "$key $value"
    }
    close $handle
    write_wake [file join $name buffer_level.txt] {*}[dict get $case level]
    write_wake [file join $name buffer_top.txt] {*}[dict get $case top]
    write_step [file join $name buffer_step.txt] {*}[dict get $case step]
}

# Spoil one line of a file with a script on its lines
proc damage {name file script} {
    set path [file join $name $file]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines [apply [list lines $script] $lines]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Write every case
write_case clean {}
write_case settle_past [list top [list 0.4 [list 4.0 3.0 [expr {30.1 / $ln100}]]]]
write_case settle_inside [list top [list 0.4 [list 4.0 3.0 [expr {29.9 / $ln100}]]]]
write_case level_slower {level {0.24 {5.0 2.0 2.5}}}
write_case restart_past [list top [list 0.4 [list 4.0 [expr {4.0 + 1.1 / $ln100}] 3.5]]]
write_case restart_inside [list top [list 0.4 [list 4.0 3.0 [expr {4.0 + 0.9 / $ln100}]]]]
write_case restart_level_worse [list level [list 0.24 [list 3.0 [expr {3.0 + 1.5 / $ln100}] 2.0]]]
write_case never {top {0.4 {4.0 3.0 never}}}
write_case slew_past {step {0.4 15.9 0.0}}
write_case slew_inside {step {0.4 16.1 0.0}}
write_case step_flat {step {0.4 50.0 0.4}}
write_case step_starts_high {step {0.4 50.0 0.15}}
write_case step_missing {step {0.4 50.0 0.0 80.0 0}}
write_case step_short {step {0.4 50.0 0.0 45.0}}
write_case final_zero {level {0.24 {never never never}}}
write_case garbled {}
damage garbled buffer_top.txt {lset lines 100 [string map {e-01 nan} [lindex $lines 100]]; set lines}
write_case short_row {}
damage short_row buffer_level.txt {lset lines 50 [lrange [lindex $lines 50] 0 1]; set lines}
write_case header_swapped {}
damage header_swapped buffer_level.txt {lset lines 0 " time out_v en_v"; set lines}
write_case two_rises {}
damage two_rises buffer_top.txt {lmap line $lines {
    if {[regexp {^\s*([-+.0-9e]+)} $line -> time] && $time > 160e-9} {
        lset line 1 0.0
    }
    set line
}}
write_case op_missing {}
damage op_missing buffer_op.txt {lrange $lines 0 1}
write_case op_zero {op {vdd_v 0 level_v 0.24 top_v 0.4}}
write_case no_step {}
file delete [file join no_step buffer_step.txt]

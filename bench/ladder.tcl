# Trim ladder figures

source [file join [file dirname [file normalize [info script]]] levels.tcl]

namespace eval ladder {
    variable columns {time en_v code_v tap_v vref_v b2_v b3_v}
}

# Design level of a code: the tap that the ladder is drawn for
proc ladder::design_level {vdd code} {
    return [expr {$vdd * (5.0 / 24.0 + ($code - 7.5) / 60.0)}]
}

# Read the code table: a header, then code, tap, vref and supply for codes 0 to 15
# once each
proc ladder::codes {path} {
    set lines [phasor::lines ladder $path]
    if {[join [regexp -all -inline {\S+} [lindex $lines 0]]] ne "code tap_v vref_v supply_ua"} {
        error "ladder: $path: header '[lindex $lines 0]' is not 'code tap_v vref_v supply_ua'"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "ladder: $path: cannot read '$line'"
        }
        foreach value $fields {
            if {![phasor::number $value]} {
                error "ladder: $path: '$value' is not a finite number"
            }
        }
        set code [lindex $fields 0]
        if {$code != int($code) || $code < 0 || $code > 15 || [dict exists $table [expr {int($code)}]]} {
            error "ladder: $path: code '$code' is out of range or repeated"
        }
        dict set table [expr {int($code)}] [lrange $fields 1 3]
    }
    if {[dict size $table] != 16} {
        error "ladder: $path holds [dict size $table] codes, expected 16"
    }
    return $table
}

# Find the code changes as time, old and new code. A change is timed from the
# last sample on the old code, and ends once the code has sat on one integer for
# 1 ns, so that the integers passed on the way do not count.
proc ladder::changes {times codes} {
    set changes {}
    set stable [expr {round([lindex $codes 0])}]
    set moving {}
    set landed {}
    set left [lindex $times 0]
    foreach time $times code $codes {
        set nearest [expr {round($code)}]
        if {$moving eq {}} {
            if {abs($code - $stable) < 0.01} {
                set left $time
            } elseif {abs($code - $stable) > 0.5} {
                set moving $left
                set landed {}
            }
            continue
        }
        if {abs($code - $nearest) >= 0.01} {
            set landed {}
        } elseif {$landed eq {} || [lindex $landed 1] != $nearest} {
            set landed [list $time $nearest]
        } elseif {$time - [lindex $landed 0] >= 1.0} {
            lappend changes $moving $stable $nearest
            set stable $nearest
            set moving {}
        }
    }
    return $changes
}

# Collect every figure of one run folder
proc ladder::figures {folder} {
    variable columns
    set operating [phasor::named ladder [file join $folder ladder_op.txt] {vdd_v pd_ua}]
    set vdd [dict get $operating vdd_v]
    if {$vdd <= 0.0} {
        error "ladder: vdd_v $vdd is not positive"
    }

    # steps, errors against the level file and supply over the codes
    set table [codes [file join $folder ladder_codes.txt]]
    set steps {}
    set errors {}
    set supplies {}
    dict for {code row} $table {
        lassign $row tap vref supply
        lappend errors [expr {1e3 * abs($tap - [design_level $vdd $code])}]
        lappend supplies $supply
        if {$code > 0} {
            lappend steps [expr {1e3 * ($tap - [lindex [dict get $table [expr {$code - 1}]] 0])}]
        }
    }
    set vref_error [expr {1e3 * abs([lindex [dict get $table 7] 1] - 5.0 / 24.0 * $vdd)}]
    set figures [dict create]
    dict set figures step_min_mv [tcl::mathfunc::min {*}$steps]
    dict set figures step_max_mv [tcl::mathfunc::max {*}$steps]
    dict set figures tap_error_mv [tcl::mathfunc::max {*}$errors]
    dict set figures vref_error_mv $vref_error
    dict set figures level_error_mv [expr {max([tcl::mathfunc::max {*}$errors], $vref_error)}]
    dict set figures supply_ua [tcl::mathfunc::max {*}$supplies]

    # split the record at the enables and at the code changes
    set path [file join $folder ladder_tran.txt]
    set record [levels::record $path $columns]
    set times [dict get $record time]
    set segments [levels::segments $path $times [dict get $record en_v] $vdd]
    set changes [changes $times [dict get $record code_v]]
    if {[llength $changes] != 12} {
        error "ladder: $path: [expr {[llength $changes] / 3}] code changes, expected 4"
    }
    set first_change [lindex $changes 0]
    lassign [lrange $segments 1 2] cold cold_end
    if {$first_change <= [lindex $segments end-1]} {
        error "ladder: $path: the code changes before the last enable"
    }
    lset segments end $first_change

    # settle of the tap, vref and both buffers after each enable; the tap and vref
    # must end where the operating point of the first code puts them
    set code [expr {round([lindex [dict get $record code_v] 0])}]
    if {![dict exists $table $code]} {
        error "ladder: $path: the record starts at code $code"
    }
    lassign [dict get $table $code] static(tap_v) static(vref_v)
    foreach name {tap_v vref_v b2_v b3_v} {
        set values [dict get $record $name]
        set final [levels::final $times $values $cold_end]
        if {$final <= 0.0} {
            error "ladder: $path: the final value of $name is $final, not positive"
        }
        if {[info exists static($name)] && abs($final - $static($name)) > 0.01 * $static($name)} {
            error [format "ladder: %s: %s ends at %.6g V, not at its operating point %.6g V" \
                $path $name $final $static($name)]
        }
        set worst 0.0
        foreach {segment start stop} $segments {
            lassign [levels::settle $times $values $start $stop $final] time settled
            if {!$settled} {
                puts stderr [format "ladder: %s never settled in %s, counted as the whole %.6g ns" \
                    $name $segment $time]
            }
            set worst [expr {max($worst, $time)}]
        }
        set wake($name) $worst
    }
    dict set figures tap_wake_ns $wake(tap_v)
    dict set figures vref_wake_ns $wake(vref_v)
    dict set figures wake_ns [expr {max($wake(tap_v), $wake(vref_v))}]
    dict set figures path_settle_ns [expr {max($wake(b2_v), $wake(b3_v))}]

    # settle of the tap after each code change, to the level of the new code
    set taps [dict get $record tap_v]
    set ends [concat [lmap {time old new} [lrange $changes 3 end] {set time}] [lindex $times end]]
    set worst 0.0
    foreach {start old new} $changes stop $ends {
        set final [levels::final $times $taps $stop]
        set level [lindex [dict get $table $new] 0]
        if {abs($final - $level) > 0.01 * $level} {
            error [format "ladder: %s: the tap ends at %.6g V after code %d to %d, not at the level of code %d, %.6g V" \
                $path $final $old $new $new $level]
        }
        lassign [levels::settle $times $taps $start $stop $final] time settled
        if {!$settled} {
            puts stderr [format "ladder: the tap never settled after code %d to %d, counted as the whole %.6g ns" \
                $old $new $time]
        }
        set worst [expr {max($worst, $time)}]
    }
    dict set figures code_settle_ns $worst
    return $figures
}

if {[info script] eq $::argv0} {
    phasor::post ladder::figures
}

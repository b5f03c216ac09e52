# Level driver figures

source [file join [file dirname [file normalize [info script]]] phasor.tcl]

namespace eval levels {
    variable operating {vdd_v tap_cm_v vcm_v tap_quad_v vquad_v pd_ua}
    variable columns {time en_v wake_v vcm_v vquad_v cm_ma quad_ma}
}

# Read the whole of a file as lines
proc levels::lines {path} {
    if {![file readable $path]} {
        error "levels: cannot read $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    return [split $text \n]
}

# Read the operating point
proc levels::operating_point {path} {
    variable operating
    set figures [phasor::named levels $path $operating]
    if {[dict get $figures vdd_v] <= 0.0} {
        error "levels: $path: vdd_v [dict get $figures vdd_v] is not positive"
    }
    if {[dict get $figures pd_ua] < 0.0} {
        error "levels: $path: pd_ua [dict get $figures pd_ua] is negative"
    }
    return $figures
}

# Read the transient record as a dict of columns, with time in ns; the columns are
# the level bench's unless given
proc levels::record {path {columns {}}} {
    if {$columns eq {}} {
        set columns $levels::columns
    }
    set lines [lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[join $header] ne [join $columns]} {
        error "levels: $path: header '[lindex $lines 0]' is not '$columns'"
    }
    if {[llength $lines] < 3} {
        error "levels: $path holds [expr {[llength $lines] - 1}] rows, too few for a record"
    }
    set record [dict create]
    foreach name $columns {
        dict set record $name {}
    }
    set last {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "levels: $path: expected [llength $columns] fields, got '$line'"
        }
        foreach value $fields {
            if {![phasor::number $value]} {
                error "levels: $path: '$value' is not a finite number"
            }
        }
        set time [expr {[lindex $fields 0] * 1e9}]
        if {$last ne {} && $time <= $last} {
            error "levels: $path: time [lindex $fields 0] does not increase"
        }
        set last $time
        dict lappend record time $time
        foreach name [lrange $columns 1 end] value [lrange $fields 1 end] {
            dict lappend record $name [expr {double($value)}]
        }
    }
    return $record
}

# Find the crossings of a threshold as time and sense pairs (1 rising, 0 falling),
# interpolated between samples
proc levels::edges {times values threshold} {
    set edges {}
    set before [lindex $times 0]
    set level [lindex $values 0]
    set high [expr {$level > $threshold}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($value > $threshold) != $high} {
            set high [expr {!$high}]
            set crossing [expr {$before + ($threshold - $level) / ($value - $level) * ($time - $before)}]
            lappend edges $crossing $high
        }
        set before $time
        set level $value
    }
    return $edges
}

# Interpolate a column at a time
proc levels::value_at {times values time} {
    set index [lsearch -bisect -real $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set before [lindex $times $index]
    set after [lindex $times $index+1]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    return [expr {$low + ($high - $low) * ($time - $before) / ($after - $before)}]
}

# Find the first and last sample from start to end, both included
proc levels::span {times start end} {
    set first [lsearch -bisect -real $times $start]
    if {$first < 0 || [lindex $times $first] < $start} {
        incr first
    }
    set last [lsearch -bisect -real $times $end]
    if {$last < $first} {
        error [format "levels: no samples from %.6g to %.6g ns" $start $end]
    }
    return [list $first $last]
}

# Mean of a column over the last 10 ns before end, in the record's time unit of ns
proc levels::final {times values end} {
    if {[catch {span $times [expr {$end - 10.0}] $end} range]} {
        error [format "levels: no samples in the 10 ns before %.6g ns" $end]
    }
    set samples [lrange $values {*}$range]
    return [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
}

# Measure the settle time from start and whether the level reached its 1 % band
# before the end, interpolating the entry after the last sample outside
proc levels::settle {times values start end final} {
    lassign [span $times $start $end] first last
    set band [expr {0.01 * $final}]
    set outside -1
    for {set index $first} {$index <= $last} {incr index} {
        if {abs([lindex $values $index] - $final) > $band} {
            set outside $index
        }
    }
    if {$outside < 0} {
        return {0.0 1}
    }
    if {$outside == $last} {
        return [list [expr {$end - $start}] 0]
    }
    set before [lindex $times $outside]
    set after [lindex $times $outside+1]
    set level [lindex $values $outside]
    set next [lindex $values $outside+1]
    set edge [expr {$level > $final ? $final + $band : $final - $band}]
    set entry [expr {$before + ($edge - $level) / ($next - $level) * ($after - $before)}]
    return [list [expr {$entry - $start}] 1]
}

# Measure the window from start to the first wake fall in the segment. It is 0
# if wake is never high in the segment and the segment length if it never falls.
proc levels::window {times wake edges start end threshold} {
    set opened [expr {[value_at $times $wake $start] > $threshold}]
    foreach {time rising} $edges {
        if {$time < $start || $time > $end} {
            continue
        }
        if {!$rising} {
            return [list [expr {$time - $start}] closed]
        }
        set opened 1
    }
    if {$opened} {
        return [list [expr {$end - $start}] open]
    }
    return {0.0 shut}
}

# Integrate the sourced and sunk charge in pC of a current in mA from start to
# end in ns, and find its peak. A trapezoid that crosses zero is split at the
# crossing, so both parts stay exact for piecewise-linear data.
proc levels::charge {times values start end} {
    set points [list $start [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend points $time $value
        }
    }
    if {$end > $start} {
        lappend points $end [value_at $times $values $end]
    }
    set source 0.0
    set sink 0.0
    set peak 0.0
    lassign $points before level
    foreach {time value} $points {
        set peak [expr {max($peak, abs($value))}]
        if {$level * $value < 0.0} {
            set zero [expr {$before + $level / ($level - $value) * ($time - $before)}]
            set parts [list [expr {$level * ($zero - $before) / 2.0}] \
                [expr {$value * ($time - $zero) / 2.0}]]
        } else {
            set parts [list [expr {($level + $value) * ($time - $before) / 2.0}]]
        }
        foreach part $parts {
            if {$part > 0.0} {
                set source [expr {$source + $part}]
            } else {
                set sink [expr {$sink - $part}]
            }
        }
        set before $time
        set level $value
    }
    return [list $source $sink $peak]
}

# Split a record at the enable edges, low-high-low-high-low-high, into the cold
# segment and the restarts after the shorter and the longer power-down, as name,
# start and end in ns
proc levels::segments {path times enable vdd} {
    set threshold [expr {$vdd / 2.0}]

    # find the enable edges, low-high-low-high-low-high
    if {[lindex $enable 0] > $threshold} {
        error "levels: $path: en_v starts high"
    }
    set edges [edges $times $enable $threshold]
    set rises {}
    set falls {}
    foreach {time rising} $edges {
        if {$rising} {
            lappend rises $time
        } else {
            lappend falls $time
        }
    }
    if {[llength $rises] != 3 || [llength $falls] != 2} {
        error "levels: $path: en_v has [llength $rises] rising and [llength $falls] falling edges, expected 3 and 2"
    }
    lassign $rises cold first second

    # end each high segment where en starts to fall, because the cell reacts
    # before en crosses half of vdd
    set leaves {}
    foreach {time rising} [edges $times $enable [expr {0.9 * $vdd}]] {
        if {!$rising} {
            lappend leaves $time
        }
    }
    set ends {}
    foreach fall $falls {
        set leave {}
        foreach time $leaves {
            if {$time <= $fall} {
                set leave $time
            }
        }
        if {$leave eq {}} {
            error "levels: $path: en_v falls at $fall ns without leaving its high level"
        }
        lappend ends $leave
    }
    lassign $ends cold_end first_end

    # name the restarts after their power-down time
    set first_low [expr {$first - [lindex $falls 0]}]
    set second_low [expr {$second - [lindex $falls 1]}]
    if {abs($first_low - $second_low) <= 0.1} {
        error [format "levels: %s: power-downs of %.6g and %.6g ns cannot be told apart" \
            $path $first_low $second_low]
    }
    set end [lindex $times end]
    set segments [list cold $cold $cold_end]
    if {$first_low < $second_low} {
        lappend segments restart_short $first $first_end restart_long $second $end
    } else {
        lappend segments restart_long $first $first_end restart_short $second $end
    }
    return $segments
}

# Collect every figure of one run folder
proc levels::figures {folder} {
    set operating [operating_point [file join $folder levels_op.txt]]
    set path [file join $folder levels_tran.txt]
    set record [record $path]
    set times [dict get $record time]
    set threshold [expr {[dict get $operating vdd_v] / 2.0}]

    # take the levels and their offsets from the taps
    set figures [dict create]
    foreach level {vcm_v vquad_v} {
        dict set figures $level [dict get $operating $level]
    }
    set cm [expr {1e3 * abs([dict get $operating vcm_v] - [dict get $operating tap_cm_v])}]
    set quad [expr {1e3 * abs([dict get $operating vquad_v] - [dict get $operating tap_quad_v])}]
    dict set figures cm_offset_mv $cm
    dict set figures quad_offset_mv $quad
    dict set figures offset_mv [expr {max($cm, $quad)}]
    dict set figures pd_ua [dict get $operating pd_ua]

    set enable [dict get $record en_v]
    set segments [segments $path $times $enable [dict get $operating vdd_v]]
    lassign [lrange $segments 1 2] cold cold_end

    # average the final values over the last 10 ns of the cold segment
    if {$cold_end - $cold < 30.0} {
        error [format "levels: %s: the cold segment lasts %.6g ns, less than 30" \
            $path [expr {$cold_end - $cold}]]
    }
    foreach level {vcm_v vquad_v} {
        set final [final $times [dict get $record $level] $cold_end]
        if {$final <= 0.0} {
            error "levels: $path: the final value of $level is $final, not positive"
        }
        set finals($level) $final
        dict set figures [string map {_v _final_v} $level] $final
    }

    # measure settling and window length in each segment
    set wake [dict get $record wake_v]
    set wake_edges [edges $times $wake $threshold]
    foreach {segment start stop} $segments {
        set worst 0.0
        foreach level {vcm_v vquad_v} {
            lassign [settle $times [dict get $record $level] $start $stop $finals($level)] time settled
            if {!$settled} {
                puts stderr [format "levels: %s never settled in %s, counted as the whole %.6g ns" \
                    $level $segment $time]
            }
            set settles($segment,$level) $time
            set worst [expr {max($worst, $time)}]
        }
        set settles($segment) $worst
        lassign [window $times $wake $wake_edges $start $stop $threshold] length state
        if {$state eq "shut"} {
            puts stderr "levels: wake_v never opened in $segment"
        } elseif {$state eq "open"} {
            puts stderr "levels: wake_v never closed in $segment"
        }
        set windows($segment) $length
    }
    dict set figures vcm_settle_ns $settles(cold,vcm_v)
    dict set figures vquad_settle_ns $settles(cold,vquad_v)
    foreach segment {cold restart_short restart_long} {
        dict set figures ${segment}_settle_ns $settles($segment)
    }
    dict set figures settle_ns [expr {max($settles(cold), $settles(restart_short), $settles(restart_long))}]
    dict set figures restart_delay_ns [expr {max($settles(restart_short), $settles(restart_long)) - $settles(cold)}]
    foreach segment {cold restart_short restart_long} {
        dict set figures ${segment}_window_ns $windows($segment)
    }
    dict set figures window_min_ns [expr {min($windows(cold), $windows(restart_short), $windows(restart_long))}]
    dict set figures window_max_ns [expr {max($windows(cold), $windows(restart_short), $windows(restart_long))}]

    # integrate each driver's charge while the cold window is open
    foreach prefix {cm quad} {
        lassign [charge $times [dict get $record ${prefix}_ma] $cold [expr {$cold + $windows(cold)}]] \
            source sink peak
        dict set figures ${prefix}_source_pc $source
        dict set figures ${prefix}_sink_pc $sink
        dict set figures ${prefix}_peak_ma $peak
    }
    return $figures
}

if {[info script] eq $::argv0} {
    phasor::post levels::figures
}

# Level driver measure cases

# Evaluate a piecewise-linear list of time and value pairs, held past both ends
proc pwl {points time} {
    lassign $points before level
    if {$time <= $before} {
        return $level
    }
    foreach {after next} [lrange $points 2 end] {
        if {$time <= $after} {
            return [expr {$level + ($next - $level) * double($time - $before) / ($after - $before)}]
        }
        set before $after
        set level $next
    }
    return $level
}

# Shape a level in its segment as an exponential approach from its start value,
# or flat if the time constant is "never". The approach is cut to the final
# value 45 ns after the rise, so the cold mean is exact.
proc approach {final start tau time} {
    if {$tau eq "never"} {
        return $start
    }
    if {$time >= 45.0} {
        return $final
    }
    return [expr {$final - ($final - $start) * exp(-$time / $tau)}]
}

# Evaluate a level at a time: the segment's approach while en is high, a straight
# line to the next segment's start while it is low
proc level_at {final approaches starts stops time} {
    if {$time < [lindex $starts 0]} {
        return [lindex $approaches 0 0]
    }
    foreach start $starts stop $stops shape $approaches next [lrange $approaches 1 end] \
            restart [lrange $starts 1 end] {
        lassign $shape from tau
        if {$time <= $stop} {
            return [approach $final $from $tau [expr {$time - $start}]]
        }
        set left [approach $final $from $tau [expr {$stop - $start}]]
        if {$restart eq {}} {
            return $left
        }
        if {$time < $restart} {
            set target [lindex $next 0]
            return [expr {$left + ($target - $left) * double($time - $stop) / ($restart - $stop)}]
        }
    }
}

# List the times where a level starts, enters its 1 % band, is cut and ends
proc level_times {final approaches starts stops} {
    set times {}
    foreach start $starts stop $stops shape $approaches {
        lassign $shape from tau
        lappend times $start $stop [expr {$start + 45.0}]
        set step [expr {abs($final - $from)}]
        if {$tau ne "never" && $final > 0.0 && $step > 0.01 * $final} {
            lappend times [expr {$start + $tau * log(100.0 * $step / $final)}]
        }
    }
    return $times
}

# Set up the clean case, with times in ns and currents from the cold rise
set base {
    vdd 1.2
    en_first 0.0
    rises {5 75 165}
    falls {65 135}
    end 225
    final {vcm_v 1.09 vquad_v 0.253}
    vcm_v {{0.0 3.0} {0.545 2.0} {0.0 2.5}}
    vquad_v {{0.0 4.0} {0.0253 2.0} {0.0 2.0}}
    wake {{1 20} {1 18} {1 22}}
    cm_ma {0 0 2 2 7 -1 10 0 30 0.2 40 0 49 0 50 -3 51 0}
    quad_ma {0 0 1 -1.5 4 0.5 6 0 25 0 26 2.5 27 0}
    columns {time en_v wake_v vcm_v vquad_v cm_ma quad_ma}
    operating {vdd_v 1.2 tap_cm_v 1.092 vcm_v 1.0905 tap_quad_v 0.2528 vquad_v 0.2531
        pd_ua 0.35}
}

# Write one case folder from the base case with some settings replaced
proc write_case {name changes} {
    global base
    puts "levels case $name"
    set case [dict merge $base $changes]
    dict with case {}
    set stops [concat $falls $end]
    set stops [lrange $stops 0 [llength $rises]-1]
    set count [llength $rises]
    foreach signal {vcm_v vquad_v wake} {
        set $signal [lrange [set $signal] 0 $count-1]
    }

    # draw en with 1 ns edges centred on each crossing
    set en [list 0.0 $en_first 1.5 0.0]
    foreach rise $rises stop $stops {
        lappend en [expr {$rise - 0.5}] 0.0 [expr {$rise + 0.5}] $vdd
        if {$stop < $end} {
            lappend en [expr {$stop - 0.5}] $vdd [expr {$stop + 0.5}] 0.0
        }
    }

    # draw wake with 0.5 ns edges, opening and closing at set times after each rise
    set window [list 0.0 0.0]
    foreach rise $rises edges $wake {
        if {$edges eq {}} {
            continue
        }
        lassign $edges open close
        lappend window [expr {$rise + $open - 0.25}] 0.0 [expr {$rise + $open + 0.25}] $vdd
        if {$rise + $close < $end} {
            lappend window [expr {$rise + $close - 0.25}] $vdd [expr {$rise + $close + 0.25}] 0.0
        }
    }

    # shift the currents to the cold rise
    set cold [lindex $rises 0]
    foreach current {cm_ma quad_ma} {
        set points {}
        foreach {time value} [set $current] {
            lappend points [expr {$cold + $time}] $value
        }
        set pieces($current) $points
    }

    # sample a 2 ns grid and every corner of the waveforms
    set times {}
    for {set time 0} {$time <= $end} {incr time 2} {
        lappend times [expr {double($time)}]
    }
    foreach points [list $en $window $pieces(cm_ma) $pieces(quad_ma)] {
        foreach {time value} $points {
            lappend times $time
        }
    }
    foreach level {vcm_v vquad_v} {
        lappend times {*}[level_times [dict get $final $level] [set $level] $rises $stops]
    }
    lappend times {*}$rises {*}$falls [expr {[lindex $falls 0] - 10.0}]
    set samples {}
    foreach time [lsort -real -unique $times] {
        if {$time >= 0.0 && $time <= $end} {
            lappend samples $time
        }
    }

    # write the record and the operating point
    file mkdir $name
    set handle [open [file join $name levels_tran.txt] w]
    puts $handle $columns
    foreach time $samples {
        set row [list [format %.12g [expr {$time * 1e-9}]]]
        lappend row [pwl $en $time] [pwl $window $time]
        foreach level {vcm_v vquad_v} {
            lappend row [level_at [dict get $final $level] [set $level] $rises $stops $time]
        }
        lappend row [pwl $pieces(cm_ma) $time] [pwl $pieces(quad_ma) $time]
        puts $handle [join [lmap value $row {format %.12g $value}]]
    }
    close $handle

    set handle [open [file join $name levels_op.txt] w]
    foreach {key value} $operating {
        puts $handle "$key $value"
    }
    close $handle
}

# Find the time constant whose 1 % entry from zero comes at the given time
proc tau_for {time} {
    return [expr {$time / log(100.0)}]
}

write_case clean {}

# settle just past and just inside 25 ns, in the long restart
write_case settle_past [list vquad_v [list {0.0 4.0} {0.0253 2.0} [list 0.0 [tau_for 25.1]]]]
write_case settle_inside [list vquad_v [list {0.0 4.0} {0.0253 2.0} [list 0.0 [tau_for 24.9]]]]

# slow one level against the other in every segment
write_case slow_vcm {vcm_v {{0.0 4.0} {0.0 3.0} {0.0 3.5}} vquad_v {{0.0 2.0} {0.0 1.5} {0.0 2.5}}}
write_case slow_vquad {vcm_v {{0.0 2.0} {0.0 1.5} {0.0 2.5}} vquad_v {{0.0 4.0} {0.0 3.0} {0.0 3.5}}}

# slow one restart against the other, and put the long power-down first
write_case short_worse {vcm_v {{0.0 3.0} {0.0 4.0} {0.0 2.0}} vquad_v {{0.0 2.0} {0.0 2.0} {0.0 1.0}}}
write_case long_worse {vcm_v {{0.0 3.0} {0.0 2.0} {0.0 4.0}} vquad_v {{0.0 2.0} {0.0 1.0} {0.0 2.0}}}
write_case long_first {rises {5 95 165} falls {65 155} vcm_v {{0.0 3.0} {0.0 4.0} {0.0 2.0}}
    vquad_v {{0.0 2.0} {0.0 2.0} {0.0 1.0}}}

# delay the restart just past and just inside 1 ns beyond a cold settle of 3 ln 100
foreach {name delay} {delay_past 1.1 delay_inside 0.9} {
    set restart [tau_for [expr {3.0 * log(100.0) + $delay}]]
    write_case $name [list vcm_v [list {0.0 3.0} [list 0.0 $restart] {0.0 2.0}] \
        vquad_v {{0.0 2.0} {0.0 2.0} {0.0 2.0}}]
}

# make windows too short, too long, never opened and never closed
write_case window_short {wake {{1 14.9} {1 18} {1 22}}}
write_case window_long {wake {{1 20} {1 30.1} {1 22}}}
write_case window_shut {wake {{1 20} {1 18} {}}}
write_case window_open {wake {{1 20} {1 70} {1 22}}}

# make each offset the greater, the cm one just past 10 mV
write_case offset_cm {operating {vdd_v 1.2 tap_cm_v 1.082 vcm_v 1.0921 tap_quad_v 0.2528
    vquad_v 0.2558 pd_ua 0.35}}
write_case offset_quad {operating {vdd_v 1.2 tap_cm_v 1.092 vcm_v 1.090 tap_quad_v 0.2528
    vquad_v 0.2458 pd_ua 0.35}}

# hold both levels inside the band through the short power-down
write_case held {vcm_v {{0.0 3.0} {1.085 2.0} {0.0 2.5}} vquad_v {{0.0 4.0} {0.2515 2.0} {0.0 2.0}}}

# keep vcm at zero after the last rise
write_case never {vcm_v {{0.0 3.0} {0.545 2.0} {0.0 never}}}

# break the record
write_case two_rises {rises {5 75} falls {65 135}}
write_case starts_high {en_first 1.2}
write_case cold_short {falls {30 135}}
write_case equal_lows {falls {65 155.05}}
write_case final_zero {final {vcm_v 1.09 vquad_v 0.0} vquad_v {{0.0 never} {0.0 never} {0.0 never}}}
write_case header_missing {columns {time en_v wake_v vcm_v vquad_v cm_ma}}
write_case header_renamed {columns {time en_v wake_v vcm vquad_v cm_ma quad_ma}}

# break the operating point
write_case op_repeated [list operating [concat [dict get $base operating] {vcm_v 1.0907}]]
write_case op_missing [list operating [dict remove [dict get $base operating] tap_quad_v]]
write_case op_unknown [list operating [concat [dict get $base operating] {vbias_v 0.6}]]
write_case op_garbled [list operating [dict replace [dict get $base operating] pd_ua nan]]
write_case op_negative [list operating [dict replace [dict get $base operating] pd_ua -0.01]]

# leave out each file in turn
write_case no_tran {}
file delete [file join no_tran levels_tran.txt]
write_case no_op {}
file delete [file join no_op levels_op.txt]

# Damage a copy of the clean record
proc damage {name lines} {
    puts "levels case $name"
    file mkdir $name
    file copy -force [file join clean levels_op.txt] $name
    set handle [open [file join $name levels_tran.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

set handle [open [file join clean levels_tran.txt]]
set lines [split [string trim [read $handle]] \n]
close $handle
set row [lindex $lines 40]
damage garbled [lreplace $lines 40 40 [lreplace $row 3 3 "[lindex $row 3]x"]]
damage short_row [lreplace $lines 40 40 [lrange $row 0 end-1]]
damage extra_column [concat [list "[lindex $lines 0] spare_v"] \
    [lmap line [lrange $lines 1 end] {string cat $line " 0"}]]
damage not_increasing [lreplace $lines 40 41 [lindex $lines 41] $row]

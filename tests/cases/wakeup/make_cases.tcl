# Wake-up envelope measure cases

set here [file dirname [file normalize [info script]]]
set pi [expr {4.0 * atan(1.0)}]
set period [expr {1.0 / 5.4}]
set vdd 1.2

# en rises at 1, 26 and 66 ns and falls at 21 and 46 ns, on 0.1 ns edges, so the
# power-downs last 5 and 20 ns; each segment starts at the half-vdd crossing and
# ends where en leaves 0.9 of vdd
set short_timing {
    {0 0 1 0 1.1 1.2 21 1.2 21.1 0 26 0 26.1 1.2 46 1.2 46.1 0 66 0 66.1 1.2}
    {1.05 26.05 66.05} {21.01 46.01 86.0} 86.0}

# the same with a cold segment of 60 ns, for cases near the 40 ns row
set long_timing {
    {0 0 1 0 1.1 1.2 61 1.2 61.1 0 66 0 66.1 1.2 86 1.2 86.1 0 106 0 106.1 1.2}
    {1.05 66.05 106.05} {61.01 86.01 126.0} 126.0}
lassign $short_timing edges starts stops length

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

# Envelope shapes in mV of the time since the segment's start
proc shape {kind time} {
    lassign $kind name a b c
    switch -- $name {
        exponential { return [expr {$a * (1.0 - $b * exp(-$time / $c))}] }
        ramp { return [expr {$a + $b * $time}] }
        piecewise { return [pwl $a $time] }
        default { error "no shape $name" }
    }
}

# Envelope of the whole record: a shape in each segment, none while en is low
proc envelope_at {shapes time} {
    global starts stops
    foreach start $starts stop $stops kind $shapes {
        if {$time >= $start && $time <= $stop} {
            return [shape $kind [expr {$time - $start}]]
        }
    }
    return 0.0
}

# Write a case: the settled figures and a record of points a period, with a DC
# offset of 0.5 mV that the one-bin DFT must reject
proc write_case {name shapes {points 4} {operating {}}} {
    global here pi period vdd edges length
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    if {$operating eq {}} {
        set operating {vdd_v 1.2 ac_gain 0.15 drive_v 0.02 peaks_ns 6.0}
    }
    set handle [open [file join $folder core_wakeup_ac.txt] w]
    foreach {key value} $operating {
        puts $handle "$key $value"
    }
    close $handle

    set step [expr {$period / $points}]
    set handle [open [file join $folder core_wakeup.txt] w]
    puts $handle " time en_v out_v"
    for {set index 0} {$index * $step <= $length} {incr index} {
        set time [expr {$index * $step}]
        set amplitude [envelope_at $shapes $time]
        set out [expr {0.5 + $amplitude * sin(2.0 * $pi * $time / $period)}]
        puts $handle [format " %.9e %.6g %.6g" [expr {$time * 1e-9}] [pwl $edges $time] [expr {$out * 1e-3}]]
    }
    close $handle
    puts "wrote $name"
}

# Damage one line of a case's record
proc garble {name line text} {
    global here
    set path [file join $here $name core_wakeup.txt]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lreplace $lines $line $line $text] \n]
    close $handle
}

# clean: cold tau 2 ns from zero, short restart tau 1.5 ns from half, long
# restart tau 2.5 ns from zero, all to 3 mV
set clean {{exponential 3.0 1.0 2.0} {exponential 3.0 0.5 1.5} {exponential 3.0 1.0 2.5}}
write_case clean $clean

# the short restart slower than the long one
write_case short_worse {{exponential 3.0 1.0 2.0} {exponential 3.0 1.0 2.5} {exponential 3.0 1.0 1.0}}

# overshoot to 1.2 of final at 4 ns, back to final at 12 ns
write_case overshoot [lreplace $clean 0 0 {piecewise {0 0 4 3.6 12 3.0}}]

# 5 ns at 1.052 and at 1.048 of the final value, then the final value
write_case band_past [lreplace $clean 0 0 {piecewise {0 3.156 5 3.156 5.001 3.0}}]
write_case band_inside [lreplace $clean 0 0 {piecewise {0 3.144 5 3.144 5.001 3.0}}]

# a cold envelope still climbing 2 % a ns at the end of its segment
write_case never [lreplace $clean 0 0 {ramp 1.0 0.02}]

# a restart that never comes
write_case no_restart [lreplace $clean 2 2 {ramp 0.0 0.0}]

# 4.5 points a period
write_case off_grid $clean 4.5

# a record with one unreadable value
write_case garbled $clean
garble garbled 500 " 2.3e-08 1.2 x1e-3"

# settled figures without the peaks
write_case no_peaks $clean 4 {vdd_v 1.2 ac_gain 0.15 drive_v 0.02}

# no record
write_case missing $clean
file delete [file join $here missing core_wakeup.txt]

# cold envelopes rising straight to 0.95 of final at 40.3 and at 39.7 ns, just past
# and just inside the core_wake row
lassign $long_timing edges starts stops length
write_case limit_past [lreplace $clean 0 0 [list piecewise [list 0 0 [expr {40.3 / 0.95}] 3.0]]]
write_case limit_inside [lreplace $clean 0 0 [list piecewise [list 0 0 [expr {39.7 / 0.95}] 3.0]]]

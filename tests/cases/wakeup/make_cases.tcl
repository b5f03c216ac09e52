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

# Write the settled record of a case: the envelope, b2 and b3 shapes in mV from
# its start, 10 ns of points a period with the same DC offset as the wake-up record
proc write_settled {name {shapes {}} {points 4}} {
    global here pi period default_settled
    if {$shapes eq {}} {
        set shapes $default_settled
    }
    lassign $shapes out_shape b2_shape b3_shape
    set step [expr {$period / $points}]
    set handle [open [file join $here $name wakeup_settled.txt] w]
    puts $handle " time out_v b2_v b3_v"
    for {set index 0} {$index * $step <= 10.0} {incr index} {
        set time [expr {$index * $step}]
        set out [expr {0.5 + [shape $out_shape $time] * sin(2.0 * $pi * $time / $period)}]
        puts $handle [format " %.9e %.6g %.6g %.6g" [expr {$time * 1e-9}] [expr {$out * 1e-3}] \
            [expr {1e-3 * [shape $b2_shape $time]}] [expr {1e-3 * [shape $b3_shape $time]}]]
    }
    close $handle
}

# Write a case: the settled figures, a record of points a period, with a DC
# offset of 0.5 mV that the one-bin DFT must reject, and the settled record
proc write_case {name shapes {points 4} {operating {}} {controls {}}} {
    global here pi period vdd edges length default_controls
    if {$controls eq {}} {
        set controls $default_controls
    }
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    if {$operating eq {}} {
        set operating {vdd_v 1.2 ac_gain 0.15 drive_v 0.02 peaks_ns 6.0}
    }
    set handle [open [file join $folder wakeup_ac.txt] w]
    foreach {key value} $operating {
        puts $handle "$key $value"
    }
    close $handle

    set step [expr {$period / $points}]
    set handle [open [file join $folder wakeup.txt] w]
    puts $handle " time en_v out_v b2_v b3_v"
    for {set index 0} {$index * $step <= $length} {incr index} {
        set time [expr {$index * $step}]
        set amplitude [envelope_at $shapes $time]
        set out [expr {0.5 + $amplitude * sin(2.0 * $pi * $time / $period)}]
        lassign $controls b2_shapes b3_shapes
        set b2 [expr {1e-3 * [envelope_at $b2_shapes $time]}]
        set b3 [expr {1e-3 * [envelope_at $b3_shapes $time]}]
        puts $handle [format " %.9e %.6g %.6g %.6g %.6g" [expr {$time * 1e-9}] [pwl $edges $time] \
            [expr {$out * 1e-3}] $b2 $b3]
    }
    close $handle
    write_settled $name {} $points
    puts "wrote $name"
}

# Damage one line of a case's record
proc garble {name line text {file wakeup.txt}} {
    global here
    set path [file join $here $name $file]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lreplace $lines $line $line $text] \n]
    close $handle
}

# b2 and b3, in mV as the envelope shapes are: 240 mV from vss in every segment, b2
# with tau 1.2, 1.0 and 1.0 ns and b3 with tau 1.5, 1.2 and 1.1 ns, so b3 decides and
# enters its 1 % band at tau*ln(100); the taus are short against the segments, so
# the final level from the last 10 ns is within 0.02 % of 240 mV
set default_controls {
    {{exponential 240.0 1.0 1.2} {exponential 240.0 1.0 1.0} {exponential 240.0 1.0 1.0}}
    {{exponential 240.0 1.0 1.5} {exponential 240.0 1.0 1.2} {exponential 240.0 1.0 1.1}}}

# the settled record: 3 mV, with b2 and b3 at 240 mV
set default_settled {{ramp 3.0 0.0} {ramp 240.0 0.0} {ramp 240.0 0.0}}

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

# a cold envelope still climbing 0.02 mV a ns, through the settled 3 mV in the
# middle of its last 20 periods (17.22 to 20.93 ns, 18.02 ns from the segment's start)
write_case never [lreplace $clean 0 0 [list ramp [expr {3.0 - 0.02 * 18.024}] 0.02]]

# a cold envelope decaying with 60 ns, still 5 % high at its end 19.96 ns on
write_case slow_decay [lreplace $clean 0 0 \
    [list exponential 3.0 [expr {-0.05 * exp(19.96 / 60.0)}] 60.0]]

# cold envelopes settling 1.2 % and 0.8 % above the settled 3 mV
write_case envelope_off_past [lreplace $clean 0 0 {exponential 3.036 1.0 2.0}]
write_case envelope_off_inside [lreplace $clean 0 0 {exponential 3.024 1.0 2.0}]

# cold b2 and b3 settling 1.2 % and 0.8 % above the settled 240 mV
foreach {net index tau} {b2 0 1.2 b3 1 1.5} {
    foreach {where level} {past 242.88 inside 241.92} {
        set controls [lreplace $default_controls $index $index \
            [lreplace [lindex $default_controls $index] 0 0 [list exponential $level 1.0 $tau]]]
        write_case ${net}_off_$where $clean 4 {} $controls
    }
}

# a settled envelope still climbing 0.02 mV a ns, through 3 mV in the middle of
# its last 20 periods (6.30 to 10.0 ns)
write_case settled_spreads $clean
write_settled settled_spreads [lreplace $default_settled 0 0 [list ramp [expr {3.0 - 0.02 * 8.148}] 0.02]]

# a settled b2 still climbing 0.5 mV a ns, through 240 mV in the same periods
write_case settled_drifts $clean
write_settled settled_drifts [lreplace $default_settled 1 1 [list ramp [expr {240.0 - 0.5 * 8.148}] 0.5]]

# settled records missing, garbled and at 5 points a period
write_case settled_missing $clean
file delete [file join $here settled_missing wakeup_settled.txt]
write_case settled_garbled $clean
garble settled_garbled 100 " 4.6e-09 x1e-3 0.24 0.24" wakeup_settled.txt
write_case settled_step $clean
write_settled settled_step {} 5

# the .ac phasor 4 mV, a third above the settled envelope
write_case ac_gap $clean 4 {vdd_v 1.2 ac_gain 0.2 drive_v 0.02 peaks_ns 6.0}

# a restart that never comes
write_case no_restart [lreplace $clean 2 2 {ramp 0.0 0.0}]

# 4.5 points a period
write_case off_grid $clean 4.5

# a record with one unreadable value
write_case garbled $clean
garble garbled 500 " 2.3e-08 1.2 x1e-3 0.24 0.24"

# settled figures without the peaks
write_case no_peaks $clean 4 {vdd_v 1.2 ac_gain 0.15 drive_v 0.02}

# no record
write_case missing $clean
file delete [file join $here missing wakeup.txt]

# cold envelopes rising straight to 0.95 of final at 40.3 and at 39.7 ns, just past
# and just inside the core_wake row
lassign $long_timing edges starts stops length
write_case limit_past [lreplace $clean 0 0 [list piecewise [list 0 0 [expr {40.3 / 0.95}] 3.0]]]
write_case limit_inside [lreplace $clean 0 0 [list piecewise [list 0 0 [expr {39.7 / 0.95}] 3.0]]]

# b2 slower than b3 in the cold segment, the other order of the worst
lassign $short_timing edges starts stops length
write_case control_b2_slower $clean 4 {} [list \
    [lreplace [lindex $default_controls 0] 0 0 {exponential 240.0 1.0 1.8}] \
    [lindex $default_controls 1]]

# b3 still climbing 1 mV a ns at the end of the long restart
write_case control_never $clean 4 {} [list [lindex $default_controls 0] \
    [lreplace [lindex $default_controls 1] 2 2 {ramp 200.0 1.0}]]

# cold b2 rising straight to 0.99 of 240 mV at 30.3 and at 29.7 ns, just past and
# just inside the control_settling row's 30 ns
lassign $long_timing edges starts stops length
foreach {name time} {control_past 30.3 control_inside 29.7} {
    write_case $name $clean 4 {} [list \
        [lreplace [lindex $default_controls 0] 0 0 [list piecewise [list 0 0 $time 237.6 \
            [expr {$time + 0.001}] 240.0]]] \
        [lindex $default_controls 1]]
}

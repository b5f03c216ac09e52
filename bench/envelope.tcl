# Output envelope and gain-control levels of the modulator's wake-up

source [file join [file dirname [file normalize [info script]]] phasor.tcl]
source [file join [file dirname [file normalize [info script]]] levels.tcl]

namespace eval envelope {
    variable columns {time en_v out_v b2_v b3_v}
    variable settled_columns {time out_v b2_v b3_v}
    variable operating {vdd_v ac_gain drive_v peaks_ns}

    # carrier period in ns, the settling band and the periods of the final value
    variable period [expr {1.0 / 5.4}]
    variable band 0.05
    variable final_periods 20

    # b2 and b3 settle to 1 %, and every final value must lie within 1 % of the
    # settled record's
    variable control_band 0.01
    variable match 0.01

    # a period's fit needs at least this many samples; the bench takes 16 and the
    # test cases 4
    variable least_points 4
}

# Largest step of a record in ns; the times must rise
proc envelope::step {times} {
    set count [llength $times]
    if {$count < 2} {
        error "envelope: a record of $count points has no period"
    }
    set step 0.0
    set before [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $before} {
            error [format "envelope: the time %.6g ns after %.6g ns does not rise" $time $before]
        }
        set step [expr {max($step, $time - $before)}]
        set before $time
    }
    return $step
}

# Amplitude of each whole carrier period from the first sample on, as start, end and
# amplitude: a least-squares fit of an offset, a cosine and a sine at the carrier to
# the samples of the period. The samples are the simulator's own time points, not
# interpolated: ngspice's linearize onto a 16-point grid that its time points have
# left after a breakpoint loses up to 1 - cos(pi/16), 1.9 %, of the amplitude. On a
# uniform grid of a whole number of points a period the fit is the one-bin DFT.
proc envelope::amplitudes {times values period} {
    variable least_points
    set count [llength $times]
    set step [step $times]
    set pi [expr {4.0 * atan(1.0)}]
    set omega [expr {2.0 * $pi / $period}]
    set origin [lindex $times 0]

    # a period is whole if the record reaches its end within one step
    set reach [expr {[lindex $times end] + 1.001 * $step}]
    set periods {}
    set index 0
    for {set number 0} {$origin + ($number + 1) * $period <= $reach} {incr number} {
        set start [expr {$origin + $number * $period}]
        set end [expr {$start + $period}]

        # sums of the normal equations of v = a + b cos + c sin
        foreach name {n c s cc ss cs v vc vs} {
            set sum($name) 0.0
        }
        while {$index < $count && [lindex $times $index] < $end - 1e-6 * $period} {
            set phase [expr {$omega * ([lindex $times $index] - $origin)}]
            set cosine [expr {cos($phase)}]
            set sine [expr {sin($phase)}]
            set value [lindex $values $index]
            set sum(n) [expr {$sum(n) + 1.0}]
            set sum(c) [expr {$sum(c) + $cosine}]
            set sum(s) [expr {$sum(s) + $sine}]
            set sum(cc) [expr {$sum(cc) + $cosine * $cosine}]
            set sum(ss) [expr {$sum(ss) + $sine * $sine}]
            set sum(cs) [expr {$sum(cs) + $cosine * $sine}]
            set sum(v) [expr {$sum(v) + $value}]
            set sum(vc) [expr {$sum(vc) + $value * $cosine}]
            set sum(vs) [expr {$sum(vs) + $value * $sine}]
            incr index
        }
        if {$sum(n) < $least_points} {
            error [format "envelope: %d points in the period from %.6g ns, fewer than %d" \
                [expr {int($sum(n))}] $start $least_points]
        }
        lassign [solve3 [list [list $sum(n) $sum(c) $sum(s)] [list $sum(c) $sum(cc) $sum(cs)] \
            [list $sum(s) $sum(cs) $sum(ss)]] [list $sum(v) $sum(vc) $sum(vs)]] - cosine sine
        lappend periods [list $start $end [expr {hypot($cosine, $sine)}]]
    }
    return $periods
}

# Solve a 3 by 3 linear system by Cramer's rule
proc envelope::solve3 {matrix right} {
    set determinant [determinant3 $matrix]
    if {abs($determinant) < 1e-12 * abs([lindex $matrix 0 0]) ** 3} {
        error "envelope: the samples of a period do not fix its amplitude"
    }
    set solution {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row $matrix value $right {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend solution [expr {[determinant3 $replaced] / $determinant}]
    }
    return $solution
}

proc envelope::determinant3 {matrix} {
    lassign $matrix first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc envelope::output_periods {record} {
    variable period
    set output {}
    foreach value [dict get $record out_v] {
        lappend output [expr {1e3 * $value}]
    }
    return [amplitudes [dict get $record time] $output $period]
}

# Mean of the samples from start up to, not including, end
proc envelope::mean {times values start end} {
    if {[catch {levels::span $times [expr {$start - 1e-6}] [expr {$end - 1e-6}]} range]} {
        error [format "envelope: no samples from %.6g to %.6g ns" $start $end]
    }
    set samples [lrange $values {*}$range]
    return [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
}

# Settled envelope, b2 and b3 from the record with en high throughout: the means
# over its last periods. The block has settled there if the envelope's last periods
# agree within a fifth of its band and b2 and b3 move less than a fifth of theirs
# from the periods before. Returns a dict with steady 0 and a reason if not.
proc envelope::settled {path} {
    variable settled_columns
    variable final_periods
    variable band
    variable control_band
    set record [levels::record $path $settled_columns]
    set times [dict get $record time]
    set periods [output_periods $record]
    if {[llength $periods] < 2 * $final_periods} {
        error [format "envelope: %s holds %d whole periods, fewer than %d" \
            $path [llength $periods] [expr {2 * $final_periods}]]
    }

    # average the envelope over the last periods
    set last {}
    foreach period [lrange $periods end-[expr {$final_periods - 1}] end] {
        lappend last [lindex $period 2]
    }
    set envelope [expr {[tcl::mathop::+ {*}$last] / $final_periods}]
    set spread [expr {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]}]
    set settled [dict create envelope $envelope steady 1 reason "" \
        spread_pct [expr {$envelope > 0.0 ? 100.0 * $spread / $envelope : 100.0}] drift_pct 0.0]
    if {$envelope <= 0.0} {
        dict set settled steady 0
        dict set settled reason "its output never started"
    } elseif {$spread > $band / 5.0 * $envelope} {
        dict set settled steady 0
        dict set settled reason [format "its envelope spreads by %.3g %% over its last %d periods" \
            [dict get $settled spread_pct] $final_periods]
    }

    # average b2 and b3 over the same periods and the periods before
    set middle [lindex $periods end-[expr {$final_periods - 1}] 0]
    set earliest [lindex $periods end-[expr {2 * $final_periods - 1}] 0]
    set end [lindex $periods end 1]
    foreach net {b2 b3} {
        set values [dict get $record ${net}_v]
        set level [mean $times $values $middle $end]
        set before [mean $times $values $earliest $middle]
        dict set settled $net $level
        if {$level <= 0.0} {
            set drift 100.0
        } else {
            set drift [expr {100.0 * abs($level - $before) / $level}]
        }
        dict set settled drift_pct [expr {max([dict get $settled drift_pct], $drift)}]
        if {![dict get $settled steady]} {
            continue
        }
        if {$level <= 0.0} {
            dict set settled steady 0
            dict set settled reason [format "its %s is %.6g V, not above vss" $net $level]
        } elseif {$drift > 100.0 * $control_band / 5.0} {
            dict set settled steady 0
            dict set settled reason [format "its %s moves %.3g %% over its last %d periods" \
                $net $drift $final_periods]
        }
    }
    dict set settled step [step $times]
    return $settled
}

# Settle time of the periods wholly inside start to end: the end of the last
# period outside the band about the final value, the mean of the last periods.
# Returns the time from start and the final value. If the last periods spread by
# more than a fifth of the band, or the final value is not within 1 % of the
# settled envelope, the segment has not settled and counts as its whole length.
proc envelope::settle {segment periods start end settled} {
    variable band
    variable final_periods
    variable match
    set inside {}
    foreach period $periods {
        lassign $period first last
        if {$first >= $start && $last <= $end} {
            lappend inside $period
        }
    }
    if {[llength $inside] < 2 * $final_periods} {
        error [format "envelope: %d whole periods from %.6g to %.6g ns, fewer than %d" \
            [llength $inside] $start $end [expr {2 * $final_periods}]]
    }
    set length [expr {$end - $start}]

    # average the last periods
    set last {}
    foreach period [lrange $inside end-[expr {$final_periods - 1}] end] {
        lappend last [lindex $period 2]
    }
    set final [expr {[tcl::mathop::+ {*}$last] / $final_periods}]
    set spread [expr {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]}]
    if {$spread > $band / 5.0 * $final} {
        puts stderr [format "envelope: the %s envelope never settled, its last %d periods spread by %.3g %%; counted as its whole %.6g ns" \
            $segment $final_periods [expr {$final > 0.0 ? 100.0 * $spread / $final : 100.0}] $length]
        return [list $length $final]
    }
    if {abs($final - $settled) > $match * $settled} {
        puts stderr [format "envelope: the %s envelope settles at %.6g mV, %.3g %% off the settled %.6g mV; counted as its whole %.6g ns" \
            $segment $final [expr {100.0 * ($final - $settled) / $settled}] $settled $length]
        return [list $length $final]
    }

    # find the last period outside the band
    set outside -1
    for {set index 0} {$index < [llength $inside]} {incr index} {
        if {abs([lindex $inside $index 2] - $final) > $band * $final} {
            set outside $index
        }
    }
    if {$outside < 0} {
        return [list 0.0 $final]
    }
    return [list [expr {[lindex $inside $outside 1] - $start}] $final]
}

# Settle time of b2 or b3 in one segment, to 1 % of its mean over the segment's
# last 10 ns. A level whose mean is not within 1 % of the settled record's, or
# that is still outside its band at the end, counts as its whole segment; every
# segment of the bench is longer than the control_settling row.
proc envelope::control_settle {name segment times values start end settled} {
    variable match
    set final [levels::final $times $values $end]
    set length [expr {$end - $start}]
    if {abs($final - $settled) > $match * $settled} {
        puts stderr [format "envelope: %s settles at %.6g V in %s, %.3g %% off the settled %.6g V; counted as its whole %.6g ns" \
            $name $final $segment [expr {100.0 * ($final - $settled) / $settled}] $settled $length]
        return [list $length $final]
    }
    lassign [levels::settle $times $values $start $end $final] time entered
    if {!$entered} {
        puts stderr [format "envelope: %s never settled within 1 %% in %s; counted as its whole %.6g ns" \
            $name $segment $length]
    }
    return [list $time $final]
}

# Collect every figure of one run folder
proc envelope::figures {folder} {
    variable columns
    variable operating
    set operating_point [phasor::named envelope [file join $folder wakeup_ac.txt] $operating]
    set vdd [dict get $operating_point vdd_v]
    if {$vdd <= 0.0 || [dict get $operating_point drive_v] <= 0.0
            || [dict get $operating_point ac_gain] <= 0.0} {
        error "envelope: $folder: vdd_v, drive_v and ac_gain must be positive"
    }
    set path [file join $folder wakeup.txt]
    set record [levels::record $path $columns]
    set times [dict get $record time]
    set segments [levels::segments $path $times [dict get $record en_v] $vdd]
    set settled [settled [file join $folder wakeup_settled.txt]]

    # hold both records to one largest step, so that the step's amplitude error
    # cancels
    set step [step $times]
    if {abs([dict get $settled step] - $step) > 1e-3 * $step} {
        error [format "envelope: %s: the settled record's step of %.6g ns is not the wake-up record's %.6g ns" \
            $folder [dict get $settled step] $step]
    }
    if {![dict get $settled steady]} {
        puts stderr "envelope: the settled record never settled, [dict get $settled reason]; every segment counts as its whole length"
    }

    # settle the envelope, b2 and b3 in each segment
    set periods [output_periods $record]
    foreach {segment start end} $segments {
        set length [expr {$end - $start}]
        lassign [settle $segment $periods $start $end [dict get $settled envelope]] \
            settles($segment) finals($segment)
        set controls($segment) 0.0
        foreach net {b2 b3} {
            lassign [control_settle $net $segment $times [dict get $record ${net}_v] $start $end \
                [dict get $settled $net]] time levels($net,$segment)
            set controls($segment) [expr {max($controls($segment), $time)}]
        }
        if {![dict get $settled steady]} {
            set settles($segment) $length
            set controls($segment) $length
        }
    }

    # compare the settled envelope with the .ac phasor of the same state
    set expected [expr {1e3 * [dict get $operating_point drive_v] * [dict get $operating_point ac_gain]}]
    set gap [expr {100.0 * ([dict get $settled envelope] - $expected) / $expected}]

    set figures [dict create]
    dict set figures settle_ns [expr {max($settles(cold), $settles(restart_short), $settles(restart_long))}]
    dict set figures wake_ns $settles(cold)
    dict set figures rewake_short_ns $settles(restart_short)
    dict set figures rewake_long_ns $settles(restart_long)
    dict set figures rewake_ns [expr {max($settles(restart_short), $settles(restart_long))}]
    dict set figures control_settle_ns [expr {max($controls(cold), $controls(restart_short), $controls(restart_long))}]
    dict set figures control_wake_ns $controls(cold)
    dict set figures control_rewake_ns [expr {max($controls(restart_short), $controls(restart_long))}]
    dict set figures b2_v $levels(b2,cold)
    dict set figures b3_v $levels(b3,cold)
    dict set figures wake_final_mv $finals(cold)
    dict set figures wake_settled_mv [dict get $settled envelope]
    dict set figures wake_settled_spread_pct [dict get $settled spread_pct]
    dict set figures wake_settled_drift_pct [dict get $settled drift_pct]
    dict set figures wake_ac_mv $expected
    dict set figures wake_ac_gap_pct $gap
    dict set figures wake_peaks_ns [dict get $operating_point peaks_ns]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    phasor::post envelope::figures
}

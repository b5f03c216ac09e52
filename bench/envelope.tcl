# Output envelope and gain-control levels of the modulator's wake-up

source [file join [file dirname [file normalize [info script]]] phasor.tcl]
source [file join [file dirname [file normalize [info script]]] levels.tcl]

namespace eval envelope {
    variable columns {time en_v out_v b2_v b3_v}
    variable operating {vdd_v ac_gain drive_v peaks_ns}

    # carrier period in ns, the settling band and the periods of the final value
    variable period [expr {1.0 / 5.4}]
    variable band 0.05
    variable final_periods 20
}

# Amplitude of each whole carrier period from a one-bin DFT, as start, end and
# amplitude; the record must be on a uniform grid of a whole number of points a
# period, as ngspice's linearize leaves it
proc envelope::amplitudes {times values period} {
    set count [llength $times]
    if {$count < 2} {
        error "envelope: a record of $count points has no period"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set before [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {abs($time - $before - $step) > 1e-3 * $step} {
            error [format "envelope: the step at %.6g ns is not %.6g ns" $before $step]
        }
        set before $time
    }
    set points [expr {$period / $step}]
    set whole [expr {round($points)}]
    if {abs($points - $whole) > 1e-3 || $whole < 4} {
        error [format "envelope: %.6g points a period, not a whole number of at least 4" $points]
    }

    # one bin at the carrier, on the period's own grid
    set pi [expr {4.0 * atan(1.0)}]
    for {set index 0} {$index < $whole} {incr index} {
        lappend cosines [expr {cos(2.0 * $pi * $index / $whole)}]
        lappend sines [expr {sin(2.0 * $pi * $index / $whole)}]
    }
    set periods {}
    for {set first 0} {$first + $whole <= $count} {incr first $whole} {
        set real 0.0
        set imaginary 0.0
        foreach value [lrange $values $first [expr {$first + $whole - 1}]] \
                cosine $cosines sine $sines {
            set real [expr {$real + $value * $cosine}]
            set imaginary [expr {$imaginary - $value * $sine}]
        }
        set start [lindex $times $first]
        lappend periods [list $start [expr {$start + $whole * $step}] \
            [expr {2.0 * hypot($real, $imaginary) / $whole}]]
    }
    return $periods
}

# Settle time of the periods wholly inside start to end: the end of the last
# period outside the band about the final value, the mean of the last periods.
# Returns the time from start and the final value. The last periods must agree
# within a fifth of the band, or the envelope has no final value to settle to.
proc envelope::settle {periods start end} {
    variable band
    variable final_periods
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

    # average the last periods
    set last {}
    foreach period [lrange $inside end-[expr {$final_periods - 1}] end] {
        lappend last [lindex $period 2]
    }
    set final [expr {[tcl::mathop::+ {*}$last] / $final_periods}]
    if {$final <= 0.0} {
        error [format "envelope: the final amplitude from %.6g ns is %.6g, not positive" $start $final]
    }
    set spread [expr {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last]}]
    if {$spread > $band / 5.0 * $final} {
        error [format "envelope: the output never settled from %.6g ns, its last %d periods spread by %.3g %%" \
            $start $final_periods [expr {100.0 * $spread / $final}]]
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
# last 10 ns. A level still outside the band at the end counts as its whole segment,
# as the bias bench counts a restart that never comes; every segment of the bench is
# longer than the control_settling row.
proc envelope::control_settle {name times values start end} {
    set final [levels::final $times $values $end]
    if {$final <= 0.0} {
        error [format "envelope: %s settles at %.6g V from %.6g ns, not above vss" $name $final $start]
    }
    lassign [levels::settle $times $values $start $end $final] time entered
    if {!$entered} {
        puts stderr [format "envelope: %s never settled within 1 %% from %.6g ns" $name $start]
    }
    return [list $time $final]
}

# Collect every figure of one run folder
proc envelope::figures {folder} {
    variable columns
    variable operating
    variable period
    variable band
    set settled [phasor::named envelope [file join $folder wakeup_ac.txt] $operating]
    set vdd [dict get $settled vdd_v]
    if {$vdd <= 0.0 || [dict get $settled drive_v] <= 0.0 || [dict get $settled ac_gain] <= 0.0} {
        error "envelope: $folder: vdd_v, drive_v and ac_gain must be positive"
    }
    set path [file join $folder wakeup.txt]
    set record [levels::record $path $columns]
    set times [dict get $record time]
    set segments [levels::segments $path $times [dict get $record en_v] $vdd]

    # amplitudes in mV, settled in each segment
    set output {}
    foreach value [dict get $record out_v] {
        lappend output [expr {1e3 * $value}]
    }
    set periods [amplitudes $times $output $period]
    foreach {segment start end} $segments {
        lassign [settle $periods $start $end] settles($segment) finals($segment)
        set controls($segment) 0.0
        foreach net {b2 b3} {
            lassign [control_settle $net $times [dict get $record ${net}_v] $start $end] \
                time levels($net,$segment)
            set controls($segment) [expr {max($controls($segment), $time)}]
        }
    }

    # hold every segment to the .ac phasor of the same state, so that a block that
    # never starts or settles elsewhere has no settle time
    set expected [expr {1e3 * [dict get $settled drive_v] * [dict get $settled ac_gain]}]
    foreach segment {cold restart_short restart_long} {
        set gaps($segment) [expr {($finals($segment) - $expected) / $expected}]
        if {abs($gaps($segment)) > $band} {
            error [format "envelope: %s: the %s envelope settles at %.6g mV, %.3g %% off the .ac phasor's %.6g mV" \
                $folder $segment $finals($segment) [expr {100.0 * $gaps($segment)}] $expected]
        }
    }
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
    dict set figures wake_ac_mv $expected
    dict set figures wake_ac_gap_pct [expr {100.0 * $gaps(cold)}]
    dict set figures wake_peaks_ns [dict get $settled peaks_ns]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    phasor::post envelope::figures
}

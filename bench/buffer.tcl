# Buffer wake-up figures

source [file join [file dirname [file normalize [info script]]] levels.tcl]

namespace eval buffer {
    variable operating {vdd_v level_v top_v}
    variable columns {time en_v out_v}
}

# Measure the slew of the output from 20 % to 80 % of its final value after the
# input steps up, in V/us; 0 if it never reaches 80 %
proc buffer::slew {path} {
    set record [levels::record $path {time in_v out_v}]
    set times [dict get $record time]
    set input [dict get $record in_v]
    set output [dict get $record out_v]

    # find the step and the final output, the mean of the last 10 ns
    set high [tcl::mathfunc::max {*}$input]
    set step {}
    foreach {time rising} [levels::edges $times $input [expr {$high / 2.0}]] {
        if {$rising} {
            set step $time
            break
        }
    }
    if {$step eq {} || $high <= 0.0} {
        error "buffer: $path: the input never steps up"
    }
    set end [lindex $times end]
    if {$end - $step < 30.0} {
        error [format "buffer: %s: the record ends %.6g ns after the step, less than 30" \
            $path [expr {$end - $step}]]
    }
    set final [levels::final $times $output $end]
    if {$final <= 0.0} {
        error "buffer: $path: the final output is $final V, not positive"
    }

    # time the first rises through 20 % and 80 % after the step
    foreach fraction {0.2 0.8} {
        set crossing($fraction) {}
        foreach {time rising} [levels::edges $times $output [expr {$fraction * $final}]] {
            if {$rising && $time > $step} {
                set crossing($fraction) $time
                break
            }
        }
    }
    if {$crossing(0.8) eq {}} {
        puts stderr "buffer: the output never reaches 80 % after the step"
        return 0.0
    }
    if {$crossing(0.2) eq {}} {
        error "buffer: $path: the output starts above 20 % of its final value"
    }
    return [expr {1e3 * 0.6 * $final / ($crossing(0.8) - $crossing(0.2))}]
}

# Measure one wake-up record: worst settle and restart delay over its enables
proc buffer::measure {path vdd} {
    variable columns
    set record [levels::record $path $columns]
    set times [dict get $record time]
    set output [dict get $record out_v]
    set segments [levels::segments $path $times [dict get $record en_v] $vdd]

    # average the final value over the last 10 ns of the cold segment
    lassign [lrange $segments 1 2] cold cold_end
    if {$cold_end - $cold < 30.0} {
        error [format "buffer: %s: the cold segment lasts %.6g ns, less than 30" \
            $path [expr {$cold_end - $cold}]]
    }
    set final [levels::final $times $output $cold_end]
    if {$final <= 0.0} {
        error "buffer: $path: the final output is $final V, not positive"
    }

    # settle after each enable
    foreach {segment start stop} $segments {
        lassign [levels::settle $times $output $start $stop $final] time settled
        if {!$settled} {
            puts stderr [format "buffer: %s never settled in %s, counted as the whole %.6g ns" \
                [file tail $path] $segment $time]
        }
        set settles($segment) $time
    }
    return [list final $final \
        settle [expr {max($settles(cold), $settles(restart_short), $settles(restart_long))}] \
        restart [expr {max($settles(restart_short), $settles(restart_long)) - $settles(cold)}]]
}

# Collect every figure of one run folder
proc buffer::figures {folder} {
    variable operating
    set levels [phasor::named buffer [file join $folder buffer_op.txt] $operating]
    set vdd [dict get $levels vdd_v]
    if {$vdd <= 0.0} {
        error "buffer: vdd_v $vdd is not positive"
    }
    set level [measure [file join $folder buffer_level.txt] $vdd]
    set top [measure [file join $folder buffer_top.txt] $vdd]

    set figures [dict create]
    dict set figures final_level_v [dict get $level final]
    dict set figures final_top_v [dict get $top final]
    dict set figures settle_level_ns [dict get $level settle]
    dict set figures settle_top_ns [dict get $top settle]
    dict set figures settle_ns [expr {max([dict get $level settle], [dict get $top settle])}]
    dict set figures restart_delay_ns [expr {max([dict get $level restart], [dict get $top restart])}]
    dict set figures slew_v_per_us [slew [file join $folder buffer_step.txt]]
    return $figures
}

if {[info script] eq $::argv0} {
    phasor::post buffer::figures
}

# Trim ladder measure cases

set ln100 [expr {log(100.0)}]

# Level of a code as trim/levels.csv gives it at 1.2 V
proc design {code} {
    return [expr {1.2 * (5.0 / 24.0 + ($code - 7.5) / 60.0)}]
}

# Evaluate en: half of vdd crossed at 5, 75 and 165 ns rising and at 65 and
# 135 ns falling, on 1 ns edges
proc enable_at {time} {
    foreach rise {5.0 75.0 165.0} fall {65.0 135.0 1e9} {
        if {$time >= $rise - 0.5 && $time <= $fall + 0.5} {
            return [expr {1.2 * min(1.0, $time - $rise + 0.5, $fall + 0.5 - $time)}]
        }
    }
    return 0.0
}

# Evaluate the code: 7, then 8 at 230 ns, 0 at 280 ns over 2 ns (passing 4),
# 15 at 330 ns and 7 at 380 ns
proc code_at {time changes} {
    set code 7.0
    foreach {start from to length} $changes {
        if {$time >= $start + $length} {
            set code $to
        } elseif {$time > $start} {
            set code [expr {$from + ($to - $from) * ($time - $start) / $length}]
        }
    }
    return $code
}

# Evaluate a column from its pieces, each a start time, a start value, a final
# value and a time constant: an exponential approach after the start, cut to the
# final value 40 ns after it; "never" holds the start value
proc column_at {pieces time} {
    set value 0.0
    foreach {start from to tau} $pieces {
        if {$time <= $start} {
            break
        }
        set elapsed [expr {$time - $start}]
        if {$tau eq "never"} {
            set value $from
        } elseif {$elapsed >= 40.0} {
            set value $to
        } else {
            set value [expr {$to + ($from - $to) * exp(-$elapsed / $tau)}]
        }
    }
    return $value
}

# List the times where a column enters its 1 % band
proc entries {pieces} {
    set times {}
    foreach {start from to tau} $pieces {
        if {$tau ne "never" && $to != 0.0 && abs($from - $to) > 0.01 * abs($to)} {
            lappend times [expr {$start + $tau * log(abs($from - $to) / (0.01 * abs($to)))}]
        }
    }
    return $times
}

# Pieces of a level that wakes to final with three time constants and is zero
# while en is low, then follows the given code pieces
proc wake_pieces {final taus {after {}}} {
    lassign $taus cold short long
    return [concat [list 5.0 0.0 $final $cold 65.0 0.0 0.0 1.0 75.0 0.0 $final $short \
        135.0 0.0 0.0 1.0 165.0 0.0 $final $long] $after]
}

# Pieces of the tap after the code changes, from the old level to the new
proc change_pieces {taps changes taus} {
    set pieces {}
    foreach {start from to length} $changes tau $taus {
        lappend pieces $start [lindex $taps $from] [lindex $taps $to] $tau
    }
    return $pieces
}

# Write one case folder from a dict of its settings
proc write_case {name settings} {
    set taps {}
    for {set code 0} {$code < 16} {incr code} {
        lappend taps [design $code]
    }
    set case [dict merge [list \
        op {vdd_v 1.2 pd_ua 0.05} \
        header "code tap_v vref_v supply_ua" \
        taps [lreplace $taps 4 4 [expr {[design 4] - 0.002}]] \
        vref 0.2485 \
        supplies {50 50 50 50 50 50 50 50 50 51.2 50 50 50 50 50 50} \
        changes {230.0 7 8 0.5 280.0 8 0 2.0 330.0 0 15 0.5 380.0 15 7 0.5} \
        code_taus {1.0 0.8 1.2 0.6} \
        tap {2.0 1.5 1.8} vref_taus {1.5 1.2 1.0} b2 {3.0 2.5 2.8} b3 {2.8 2.6 3.2} \
        end 430.0] $settings]
    dict with case {}
    file delete -force $name
    file mkdir $name

    set handle [open [file join $name ladder_op.txt] w]
    dict for {key value} $op {
        puts $handle "$key $value"
    }
    close $handle

    set handle [open [file join $name ladder_codes.txt] w]
    puts $handle $header
    set code 0
    foreach level $taps supply $supplies {
        puts $handle [format "%d %.9g %.9g %.9g" $code $level $vref $supply]
        incr code
    }
    close $handle

    # every column from its pieces, sampled every 1 ns and at each band entry
    set columns [dict create \
        tap_v [wake_pieces [lindex $taps 7] $tap [change_pieces $taps $changes $code_taus]] \
        vref_v [wake_pieces $vref $vref_taus] \
        b2_v [wake_pieces [design 7] $b2] \
        b3_v [wake_pieces [design 7] $b3]]
    set times {}
    for {set step 0} {$step <= int($end)} {incr step} {
        lappend times [expr {double($step)}]
    }
    dict for {column pieces} $columns {
        lappend times {*}[entries $pieces]
    }
    set handle [open [file join $name ladder_tran.txt] w]
    puts $handle " time en_v code_v tap_v vref_v b2_v b3_v"
    foreach time [lsort -real -unique $times] {
        if {$time > $end} {
            continue
        }
        set row [list [expr {$time * 1e-9}] [enable_at $time] [code_at $time $changes]]
        dict for {column pieces} $columns {
            lappend row [column_at $pieces $time]
        }
        puts $handle [join [lmap value $row {format %.8e $value}]]
    }
    close $handle
}

# Spoil a file with a script on its lines
proc damage {name file script} {
    set path [file join $name $file]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [apply [list lines $script] $lines] \n]
    close $handle
}

# Shift the taps of the given codes by an offset in volts
proc shifted {codes offset} {
    set taps {}
    for {set code 0} {$code < 16} {incr code} {
        set level [design $code]
        if {$code in $codes} {
            set level [expr {$level + $offset}]
        }
        lappend taps $level
    }
    return $taps
}

# Write every case
write_case clean {}
write_case step_small [list taps [shifted {4 5 6 7 8 9 10 11 12 13 14 15} -0.0101]]
write_case step_large [list taps [shifted {9 10 11 12 13 14 15} 0.0051]]
write_case error_inside [list taps [shifted {4} -0.0049]]
write_case not_monotonic [list taps [shifted {5} -0.025]]
write_case vref_worse {vref 0.2449}
write_case supply_first {supplies {51.2 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50}}
write_case vref_slower {vref_taus {3.0 1.2 1.0}}
write_case b2_slower {b2 {3.5 2.5 2.8}}
write_case wake_past [list tap [list 2.0 [expr {30.1 / $ln100}] 1.8]]
write_case path_past [list b3 [list 2.8 2.6 [expr {25.1 / $ln100}]]]
write_case path_inside [list b2 [list [expr {24.9 / $ln100}] 2.5 2.8]]
write_case code_first {code_taus {3.0 0.8 1.2 0.6}}
write_case code_past [list code_taus [list 1.0 0.8 [expr {30.1 / log(75.0)}] 0.6]]
write_case code_never {code_taus {1.0 0.8 never 0.6}}
write_case wake_never {tap {2.0 1.5 never}}
write_case three_changes {changes {230.0 7 8 0.5 280.0 8 0 2.0 330.0 0 15 0.5} code_taus {1.0 0.8 1.2}}
write_case change_early {changes {150.0 7 8 0.5 280.0 8 0 2.0 330.0 0 15 0.5 380.0 15 7 0.5}}
write_case final_zero {tap {never 1.5 1.8}}
write_case codes_short {}
damage codes_short ladder_codes.txt {lrange $lines 0 end-1}
write_case codes_repeated {}
damage codes_repeated ladder_codes.txt {lset lines 3 [lreplace [lindex $lines 3] 0 0 1]; set lines}
write_case codes_range {}
damage codes_range ladder_codes.txt {lset lines 16 [lreplace [lindex $lines 16] 0 0 16]; set lines}
write_case codes_fraction {}
damage codes_fraction ladder_codes.txt {lset lines 4 [lreplace [lindex $lines 4] 0 0 3.5]; set lines}
write_case codes_garbled {}
damage codes_garbled ladder_codes.txt {lset lines 8 [lreplace [lindex $lines 8] 1 1 nan]; set lines}
write_case codes_header {header "code tap_v supply_ua vref_v"}
write_case tran_garbled {}
damage tran_garbled ladder_tran.txt {lset lines 200 [string map {e-01 x} [lindex $lines 200]]; set lines}
write_case op_missing {op {vdd_v 1.2}}
write_case op_zero {op {vdd_v 0.0 pd_ua 0.05}}
write_case no_tran {}
file delete [file join no_tran ladder_tran.txt]

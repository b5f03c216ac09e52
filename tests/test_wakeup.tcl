# Wake-up envelope measure cases

source [file join $root bench envelope.tcl]
set cases [file join $root tests cases wakeup]
set carrier_period [expr {1.0 / 5.4}]

# Lengths of the segments of the short timing, as the measure finds them on the
# record's grid: about 19.96, 19.96 and 19.95 ns
proc wakeup_lengths {name} {
    global cases
    set path [file join $cases $name wakeup.txt]
    set record [levels::record $path $envelope::columns]
    set lengths [dict create]
    foreach {segment start end} [levels::segments $path [dict get $record time] \
            [dict get $record en_v] 1.2] {
        dict set lengths $segment [expr {$end - $start}]
    }
    return $lengths
}
lassign [dict values [wakeup_lengths clean]] cold_length short_length long_length

proc wakeup_case {name} {
    global cases
    return [envelope::figures [file join $cases $name]]
}

# Check some figures of one case, given as name, value and tolerance
proc wakeup_expect {case expected} {
    set figures [wakeup_case $case]
    foreach {name value tolerance} $expected {
        expect_near $name [dict get $figures $name] [uplevel #0 [list expr $value]] \
            [uplevel #0 [list expr $tolerance]]
    }
}

# 2 mV at the carrier on 1 mV of DC at each of the times
proc wakeup_sine {times} {
    global carrier_period
    set values {}
    foreach time $times {
        lappend values [expr {1.0 + 2.0 * sin(2.0 * 4.0 * atan(1.0) * $time / $carrier_period + 0.3)}]
    }
    return $values
}

# One period of 2 mV on 1 mV of DC, 20 points: the fit gives the amplitude, not the
# peak-to-peak, and rejects the DC
check wakeup_amplitude_one_period {
    set times {}
    for {set index 0} {$index < 40} {incr index} {
        lappend times [expr {$index * $carrier_period / 20.0}]
    }
    set values [wakeup_sine $times]
    set periods [envelope::amplitudes $times $values $carrier_period]
    if {[llength $periods] != 2} {
        error "[llength $periods] periods from 40 points"
    }
    expect_near amplitude [lindex $periods 0 2] 2.0 1e-9
    expect_near end [lindex $periods 0 1] $carrier_period 1e-12
}

# One period of 2 mV on 1 mV of DC whose time points move half a step off the grid
# after the fifth, as ngspice's do after a breakpoint: the fit reads 2 mV in both
# periods, where linear interpolation back onto the grid would read 1.9 % low
check wakeup_uneven_grid {
    set step [expr {$carrier_period / 16.0}]
    set times {}
    for {set index 0} {$index < 32} {incr index} {
        lappend times [expr {($index < 5 ? $index : $index + 0.5) * $step}]
    }
    set values [wakeup_sine $times]
    set periods [envelope::amplitudes $times $values $carrier_period]
    if {[llength $periods] != 2} {
        error "[llength $periods] periods from 32 points"
    }
    expect_near first [lindex $periods 0 2] 2.0 1e-9
    expect_near second [lindex $periods 1 2] 2.0 1e-9
}

check wakeup_time_falls {
    set step [expr {$carrier_period / 4.0}]
    set times [list 0.0 $step [expr {3.0 * $step}] [expr {2.0 * $step}] [expr {4.0 * $step}]]
    expect_error {envelope::amplitudes $times {0 1 0 -1 0} $carrier_period} "*does not rise*"
}

# Three points in a period, one fewer than the fit takes
check wakeup_sparse_period {
    set step [expr {$carrier_period / 3.0}]
    set times [list 0.0 $step [expr {2.0 * $step}] [expr {3.0 * $step}]]
    expect_error {envelope::amplitudes $times {0 1 -1 0} $carrier_period} "*fewer than 4*"
}

# Every envelope in the clean case is A*(1 - k*exp(-t/tau)) from the half-vdd
# crossing of en, so it enters the 5 % band at tau*ln(20*k). Each period's
# amplitude is the envelope near the period's middle and the settle time is
# the end of the last period outside, so it lies within half a period of that.
# cold: tau 2 ns from zero, 2*ln(20) = 5.99 ns; short restart: tau 1.5 ns from
# half, 1.5*ln(10) = 3.45 ns; long restart: tau 2.5 ns, 2.5*ln(20) = 7.49 ns.
check wakeup_clean {
    set figures [wakeup_case clean]
    set names {settle_ns wake_ns rewake_short_ns rewake_long_ns rewake_ns
        control_settle_ns control_wake_ns control_rewake_ns b2_v b3_v
        wake_final_mv wake_settled_mv wake_settled_spread_pct wake_settled_drift_pct
        wake_ac_mv wake_ac_gap_pct wake_peaks_ns}
    if {[join [dict keys $figures]] ne [join $names]} {
        error "figures are [dict keys $figures]"
    }
    set half [expr {$::carrier_period / 2.0}]
    expect_near wake_ns [dict get $figures wake_ns] [expr {2.0 * log(20.0)}] $half
    expect_near rewake_short_ns [dict get $figures rewake_short_ns] \
        [expr {1.5 * log(10.0)}] $half
    expect_near rewake_long_ns [dict get $figures rewake_long_ns] \
        [expr {2.5 * log(20.0)}] $half
    expect_near rewake_ns [dict get $figures rewake_ns] \
        [dict get $figures rewake_long_ns] 0
    expect_near settle_ns [dict get $figures settle_ns] [dict get $figures rewake_long_ns] 0

    # b3 decides in every segment: tau 1.5, 1.2 and 1.1 ns times ln(100); the final
    # level from the last 10 ns of the 20 ns segment is 0.02 % low, which moves the
    # cold entry 0.03 ns earlier
    expect_near control_wake_ns [dict get $figures control_wake_ns] [expr {1.5 * log(100.0)}] 0.05
    expect_near control_rewake_ns [dict get $figures control_rewake_ns] [expr {1.2 * log(100.0)}] 0.05
    expect_near control_settle_ns [dict get $figures control_settle_ns] \
        [dict get $figures control_wake_ns] 0
    expect_near b2_v [dict get $figures b2_v] 0.24 0.0001
    expect_near b3_v [dict get $figures b3_v] 0.24 0.0001

    # the final 3 mV against the settled record's constant 3 mV and 240 mV, and
    # against 0.02 V times 0.15 of the .ac phasor
    expect_near wake_final_mv [dict get $figures wake_final_mv] 3.0 0.002
    expect_near wake_settled_mv [dict get $figures wake_settled_mv] 3.0 1e-4
    expect_near wake_settled_spread_pct [dict get $figures wake_settled_spread_pct] 0.0 0.01
    expect_near wake_settled_drift_pct [dict get $figures wake_settled_drift_pct] 0.0 0.01
    expect_near wake_ac_mv [dict get $figures wake_ac_mv] 3.0 1e-9
    expect_near wake_ac_gap_pct [dict get $figures wake_ac_gap_pct] 0.0 0.07
    expect_near wake_peaks_ns [dict get $figures wake_peaks_ns] 6.0 0
}

foreach {test case expected} {
    restart_short_worse short_worse {
        rewake_short_ns {2.5 * log(20.0)} {$carrier_period / 2.0}
        rewake_long_ns {1.0 * log(20.0)} {$carrier_period / 2.0}
        rewake_ns {2.5 * log(20.0)} {$carrier_period / 2.0}}
    restart_long_worse clean {
        rewake_ns {2.5 * log(20.0)} {$carrier_period / 2.0}}
    overshoot overshoot {
        wake_ns 10.0 {$carrier_period}}
    band_past_limit band_past {
        wake_ns 5.0 {$carrier_period}}
    band_inside_limit band_inside {
        wake_ns 0.0 0}
    row_past_limit limit_past {
        wake_ns 40.3 {$carrier_period / 2.0}}
    row_inside_limit limit_inside {
        wake_ns 39.7 {$carrier_period / 2.0}}
    control_b2_slower control_b2_slower {
        control_wake_ns {1.8 * log(100.0)} 0.15}
    control_past_limit control_past {
        control_settle_ns 30.3 0.01}
    control_inside_limit control_inside {
        control_settle_ns 29.7 0.01}
    control_never_counts_segment control_never {
        control_rewake_ns {86.0 - 66.05} 0.05}
    slow_decay_counts_segment slow_decay {
        wake_ns $cold_length 1e-6
        rewake_ns {2.5 * log(20.0)} {$carrier_period / 2.0}}
    never_counts_segment never {
        wake_ns $cold_length 1e-6
        settle_ns $cold_length 1e-6}
    envelope_off_counts_segment envelope_off_past {
        wake_ns $cold_length 1e-6
        wake_final_mv 3.036 0.003}
    envelope_off_inside envelope_off_inside {
        wake_ns {2.0 * log(20.0)} {$carrier_period / 2.0}
        wake_final_mv 3.024 0.003}
    b2_off_counts_segment b2_off_past {
        control_wake_ns $cold_length 1e-6
        control_rewake_ns {1.2 * log(100.0)} 0.05
        b2_v 0.24288 0.0001}
    b2_off_inside b2_off_inside {
        control_wake_ns {1.5 * log(100.0)} 0.05
        b2_v 0.24192 0.0001}
    b3_off_counts_segment b3_off_past {
        control_wake_ns $cold_length 1e-6
        control_rewake_ns {1.2 * log(100.0)} 0.05
        b3_v 0.24288 0.0001}
    b3_off_inside b3_off_inside {
        control_wake_ns {1.5 * log(100.0)} 0.05
        b3_v 0.24192 0.0001}
    settled_spreads_counts_every_segment settled_spreads {
        wake_ns $cold_length 1e-6
        rewake_short_ns $short_length 1e-6
        rewake_long_ns $long_length 1e-6
        control_wake_ns $cold_length 1e-6
        control_rewake_ns $short_length 1e-6
        wake_settled_spread_pct {100.0 * 0.02 * 19 * $carrier_period / 3.0} 0.01}
    settled_drifts_counts_every_segment settled_drifts {
        wake_ns $cold_length 1e-6
        rewake_long_ns $long_length 1e-6
        control_settle_ns $cold_length 1e-6
        wake_settled_drift_pct {100.0 * 0.5 * 20 * $carrier_period / 240.0} 0.01}
    restart_never_comes no_restart {
        rewake_long_ns $long_length 1e-6
        rewake_short_ns {1.5 * log(10.0)} {$carrier_period / 2.0}}
    off_grid_reads_clean off_grid {
        wake_ns {2.0 * log(20.0)} {$carrier_period}
        rewake_long_ns {2.5 * log(20.0)} {$carrier_period}
        wake_settled_mv 3.0 0.001}
    ac_gap_is_printed ac_gap {
        wake_ac_mv 4.0 1e-9
        wake_ac_gap_pct -25.0 0.01
        settle_ns {2.5 * log(20.0)} {$carrier_period / 2.0}}
} {
    check wakeup_$test [list wakeup_expect $case $expected]
}

# a segment counted as its whole length runs from the half-vdd rise of en to where
# en leaves 0.9 of vdd, 1.05 to 21.01 ns in the cold segment; the slow decay starts
# 7 % high and ends 5 % high, so held to its own final value alone it reads settled
# from the start, and the ramp that never settles spreads 2.3 % over its last 20
# periods with its mean on the settled 3 mV

# the limit cases rise straight from zero at en to 0.95 of final at 40.3 and
# 39.7 ns, so within half a period the figure lies on the far side of the
# core_wake row's 40 ns that signoff holds it to

# the overshoot from 4 to 12 ns leaves the 5 % band at 4 + 8 * 0.15 / 0.2 = 10 ns,
# after the rise has entered it at 4 * 0.95 / 1.2 = 3.17 ns, so the rise alone
# would read short

foreach {test case pattern} {
    garbled garbled "*not a finite number*"
    no_peaks no_peaks "*no peaks_ns*"
    missing_record missing "*cannot read*"
    settled_missing settled_missing "*cannot read*wakeup_settled.txt"
    settled_garbled settled_garbled "*wakeup_settled.txt*not a finite number"
    settled_other_step settled_step "*settled record's step*"
} {
    check wakeup_$test [list expect_error [list wakeup_case $case] $pattern]
}

check wakeup_script_fails_on_garbled {
    expect_script_fails envelope.tcl [file join $cases garbled]
}

check wakeup_script_fails_on_garbled_settled {
    expect_script_fails envelope.tcl [file join $cases settled_garbled]
}

# a segment counted as its whole length says why on stderr, and the script still
# prints every figure and exits 0
check wakeup_script_says_why {
    set channel [open |[list tclsh [file join $root bench envelope.tcl] \
        [file join $cases slow_decay] 2>@1]]
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "the script failed: $message"
    }
    if {![string match "*the cold envelope settles at*counted as its whole*" $text]
            || ![string match [format "*\nwake_ns = %.6g\n*" $::cold_length] $text]} {
        error "the script printed '$text'"
    }
}

check wakeup_script_prints_figures {
    expect_script_first_line envelope.tcl [file join $cases clean] \
        [format "settle_ns = %.6g" [dict get [wakeup_case clean] settle_ns]]
}

# A segment that the measure cannot decide reads its whole length, which is a figure
# past the limit only where the segment outlasts the limit: each of the wakeup deck's
# three segments of en high, from the en pwl of the drive circuit and the stop of the
# record's .tran, against the locked wake_up row's limit
proc wakeup_deck_segments {} {
    global root
    set handle [open [file join $root bench modulator_drive.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {\nven en 0 [^\n]*pwl\(([^)]*)\)} $text -> points]} {
        error "modulator_drive.sp: no en pwl"
    }
    set points [string map {"\n+" " "} $points]
    set pairs [regexp -all -inline {(\S+)\s+(\{[^\}]*\}|\S+)} $points]
    set handle [open [file join $root bench wakeup.sp]]
    set deck [read $handle]
    close $handle
    if {![regexp -line {^tran \S+ (\S+)n} $deck -> stop]} {
        error "wakeup.sp: no record .tran"
    }
    set segments {}
    set start {}
    foreach {- time value} $pairs {
        if {![regexp {^([0-9.]+)n?$} $time -> time]} {
            error "modulator_drive.sp: cannot read the time '$time'"
        }
        set high [expr {$value eq "{vdd}"}]
        if {$high && $start eq ""} {
            set start $time
        } elseif {!$high && $start ne "" && $time > $start} {
            lappend segments [expr {$time - $start}]
            set start {}
        }
    }
    if {$start ne ""} {
        lappend segments [expr {$stop - $start}]
    }
    return $segments
}

check wakeup_segments_outlast_wake_up {
    set handle [open [file join $root signoff modulator.limits.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {name = "wake_up"\nfigure = "wakeup.settle_ns"\nmax = ([0-9.]+)} $text -> limit]} {
        error "no wake_up limit in the locked limits"
    }
    set segments [wakeup_deck_segments]
    if {[llength $segments] != 3} {
        error "the deck has [llength $segments] segments of en high, expected 3"
    }
    foreach length $segments name {cold restart_short restart_long} {
        if {$length <= $limit} {
            error "the $name segment is [format %.1f $length] ns, not past wake_up's $limit ns"
        }
    }
}

# Wake-up envelope measure cases

source [file join $root bench envelope.tcl]
set cases [file join $root tests cases wakeup]
set carrier_period [expr {1.0 / 5.4}]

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

# One period of 2 mV on 1 mV of DC, 20 points: the one-bin DFT gives the
# amplitude, not the peak-to-peak, and rejects the DC
check wakeup_amplitude_one_period {
    set times {}
    set values {}
    for {set index 0} {$index < 40} {incr index} {
        set time [expr {$index * $carrier_period / 20.0}]
        lappend times $time
        lappend values [expr {1.0 + 2.0 * sin(2.0 * 4.0 * atan(1.0) * $time / $carrier_period + 0.3)}]
    }
    set periods [envelope::amplitudes $times $values $carrier_period]
    if {[llength $periods] != 2} {
        error "[llength $periods] periods from 40 points"
    }
    expect_near amplitude [lindex $periods 0 2] 2.0 1e-9
    expect_near end [lindex $periods 0 1] $carrier_period 1e-12
}

check wakeup_uneven_step {
    set step [expr {$carrier_period / 4.0}]
    set times [list 0.0 $step [expr {2.0 * $step}] [expr {3.5 * $step}] [expr {4.0 * $step}]]
    expect_error {envelope::amplitudes $times {0 1 0 -1 0} $carrier_period} "*step at*"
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
        wake_final_mv wake_ac_mv wake_ac_gap_pct wake_peaks_ns}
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

    # the final 3 mV against 0.02 V times 0.15 of the .ac phasor
    expect_near wake_final_mv [dict get $figures wake_final_mv] 3.0 0.002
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
} {
    check wakeup_$test [list wakeup_expect $case $expected]
}

# the limit cases rise straight from zero at en to 0.95 of final at 40.3 and
# 39.7 ns, so within half a period the figure lies on the far side of the
# core_wake row's 40 ns that signoff holds it to

# the overshoot from 4 to 12 ns leaves the 5 % band at 4 + 8 * 0.15 / 0.2 = 10 ns,
# after the rise has entered it at 4 * 0.95 / 1.2 = 3.17 ns, so the rise alone
# would read short

foreach {test case pattern} {
    never_settles never "*never settled*"
    restart_never_comes no_restart "*restart_long envelope settles at*off the .ac phasor*"
    off_grid off_grid "*not a whole number*"
    garbled garbled "*not a finite number*"
    no_peaks no_peaks "*no peaks_ns*"
    missing_record missing "*cannot read*"
} {
    check wakeup_$test [list expect_error [list wakeup_case $case] $pattern]
}

check wakeup_script_fails_on_garbled {
    expect_script_fails envelope.tcl [file join $cases garbled]
}

check wakeup_script_prints_figures {
    expect_script_first_line envelope.tcl [file join $cases clean] \
        [format "settle_ns = %.6g" [dict get [wakeup_case clean] settle_ns]]
}

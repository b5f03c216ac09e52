# Level driver measure cases

source [file join $root bench levels.tcl]
set cases [file join $root tests cases levels]

proc levels_case {name} {
    global cases
    return [levels::figures [file join $cases $name]]
}

# Every level in every case approaches its final value F as F - step*exp(-t/tau)
# from its start value at the en rise, so it enters the 1 % band at
# tau*ln(100*step/F), written below as tau*ln(100) for a start from zero.
# The record has en rises at 5, 75 and 165 ns and falls at 65 and 135 ns, so
# the power-downs last 10 and 30 ns. A high segment ends where en leaves 0.9 of
# vdd, 0.4 ns before its half-vdd fall on the 1 ns edges, so the first two
# segments last 59.6 ns and the last one 60 ns to the end of the record.
set ln100 [expr {log(100.0)}]

check levels_clean {
    set figures [levels_case clean]
    set names {vcm_v vquad_v cm_offset_mv quad_offset_mv offset_mv pd_ua vcm_final_v
        vquad_final_v vcm_settle_ns vquad_settle_ns cold_settle_ns restart_short_settle_ns
        restart_long_settle_ns settle_ns restart_delay_ns cold_window_ns restart_short_window_ns
        restart_long_window_ns window_min_ns window_max_ns cm_source_pc cm_sink_pc cm_peak_ma
        quad_source_pc quad_sink_pc quad_peak_ma}
    if {[join [dict keys $figures]] ne [join $names]} {
        error "figures are [dict keys $figures]"
    }

    # check the operating point, with vcm 1.5 mV and vquad 0.3 mV off their taps
    expect_near vcm_v [dict get $figures vcm_v] 1.0905 1e-12
    expect_near vquad_v [dict get $figures vquad_v] 0.2531 1e-12
    expect_near cm_offset_mv [dict get $figures cm_offset_mv] 1.5 1e-9
    expect_near quad_offset_mv [dict get $figures quad_offset_mv] 0.3 1e-9
    expect_near offset_mv [dict get $figures offset_mv] 1.5 1e-9
    expect_near pd_ua [dict get $figures pd_ua] 0.35 1e-12
    expect_near vcm_final_v [dict get $figures vcm_final_v] 1.09 1e-12
    expect_near vquad_final_v [dict get $figures vquad_final_v] 0.253 1e-12

    # check settling: cold vcm has tau 3 and vquad tau 4 from zero, the short
    # restart vcm tau 2 from half (ln 50) and vquad tau 2 from a tenth (ln 90),
    # the long restart vcm tau 2.5 and vquad tau 2 from zero
    expect_near vcm_settle_ns [dict get $figures vcm_settle_ns] [expr {3.0 * $ln100}] 1e-6
    expect_near vquad_settle_ns [dict get $figures vquad_settle_ns] [expr {4.0 * $ln100}] 1e-6
    expect_near cold_settle_ns [dict get $figures cold_settle_ns] [expr {4.0 * $ln100}] 1e-6
    expect_near restart_short_settle_ns [dict get $figures restart_short_settle_ns] \
        [expr {2.0 * log(90.0)}] 1e-6
    expect_near restart_long_settle_ns [dict get $figures restart_long_settle_ns] \
        [expr {2.5 * $ln100}] 1e-6
    expect_near settle_ns [dict get $figures settle_ns] [expr {4.0 * $ln100}] 1e-6
    expect_near restart_delay_ns [dict get $figures restart_delay_ns] [expr {-1.5 * $ln100}] 1e-6

    # check the windows, with wake closing 20, 18 and 22 ns after each rise
    expect_near cold_window_ns [dict get $figures cold_window_ns] 20.0 1e-9
    expect_near restart_short_window_ns [dict get $figures restart_short_window_ns] 18.0 1e-9
    expect_near restart_long_window_ns [dict get $figures restart_long_window_ns] 22.0 1e-9
    expect_near window_min_ns [dict get $figures window_min_ns] 18.0 1e-9
    expect_near window_max_ns [dict get $figures window_max_ns] 22.0 1e-9

    # integrate cm from the rise: 0 to 2 mA in 2 ns (2 pC), down to -1 mA at 7 ns with the
    # zero at 16/3 ns (10/3 pC sourced, 5/6 pC sunk), back to 0 at 10 ns
    # (1.5 pC sunk), then up to 0.1 mA at the 20 ns wake fall (0.5 pC); the -3 mA
    # pulse at 50 ns is outside the window
    expect_near cm_source_pc [dict get $figures cm_source_pc] [expr {2.0 + 10.0 / 3.0 + 0.5}] 1e-9
    expect_near cm_sink_pc [dict get $figures cm_sink_pc] [expr {5.0 / 6.0 + 1.5}] 1e-9
    expect_near cm_peak_ma [dict get $figures cm_peak_ma] 2.0 1e-12

    # integrate quad, down to -1.5 mA at 1 ns (0.75 pC sunk), up to 0.5 mA at 4 ns with the
    # zero at 3.25 ns (1.6875 pC sunk, 0.1875 pC sourced), back to 0 at 6 ns
    # (0.5 pC sourced); the 2.5 mA pulse at 26 ns is outside the window
    expect_near quad_source_pc [dict get $figures quad_source_pc] 0.6875 1e-9
    expect_near quad_sink_pc [dict get $figures quad_sink_pc] 2.4375 1e-9
    expect_near quad_peak_ma [dict get $figures quad_peak_ma] 1.5 1e-12
}

# Check some figures of one case, given as name, value and tolerance
proc levels_expect {case expected} {
    set figures [levels_case $case]
    foreach {name value tolerance} $expected {
        expect_near $name [dict get $figures $name] [uplevel #0 [list expr $value]] $tolerance
    }
}

foreach {test case expected} {
    settle_past_limit settle_past {settle_ns 25.1 1e-6 restart_long_settle_ns 25.1 1e-6}
    settle_inside_limit settle_inside {settle_ns 24.9 1e-6 restart_long_settle_ns 24.9 1e-6}
    vcm_slower slow_vcm {
        vcm_settle_ns {4.0 * $ln100} 1e-6 vquad_settle_ns {2.0 * $ln100} 1e-6
        cold_settle_ns {4.0 * $ln100} 1e-6 restart_short_settle_ns {3.0 * $ln100} 1e-6
        restart_long_settle_ns {3.5 * $ln100} 1e-6 settle_ns {4.0 * $ln100} 1e-6}
    vquad_slower slow_vquad {
        vcm_settle_ns {2.0 * $ln100} 1e-6 vquad_settle_ns {4.0 * $ln100} 1e-6
        cold_settle_ns {4.0 * $ln100} 1e-6 restart_short_settle_ns {3.0 * $ln100} 1e-6
        restart_long_settle_ns {3.5 * $ln100} 1e-6 settle_ns {4.0 * $ln100} 1e-6}
    restart_short_worse short_worse {
        cold_settle_ns {3.0 * $ln100} 1e-6 restart_short_settle_ns {4.0 * $ln100} 1e-6
        restart_long_settle_ns {2.0 * $ln100} 1e-6 restart_delay_ns $ln100 1e-6}
    restart_long_worse long_worse {
        cold_settle_ns {3.0 * $ln100} 1e-6 restart_short_settle_ns {2.0 * $ln100} 1e-6
        restart_long_settle_ns {4.0 * $ln100} 1e-6 restart_delay_ns $ln100 1e-6}
    restart_long_first long_first {
        restart_long_settle_ns {4.0 * $ln100} 1e-6 restart_short_settle_ns {2.0 * $ln100} 1e-6
        restart_long_window_ns 18.0 1e-9 restart_short_window_ns 22.0 1e-9}
    delay_past_limit delay_past {restart_delay_ns 1.1 1e-6 cold_settle_ns {3.0 * $ln100} 1e-6}
    delay_inside_limit delay_inside {restart_delay_ns 0.9 1e-6 cold_settle_ns {3.0 * $ln100} 1e-6}
    window_under_limit window_short {window_min_ns 14.9 1e-9 window_max_ns 22.0 1e-9}
    window_over_limit window_long {window_max_ns 30.1 1e-9 window_min_ns 20.0 1e-9}
    window_never_opens window_shut {restart_long_window_ns 0.0 0 window_min_ns 0.0 0}
    window_never_closes window_open {restart_short_window_ns 59.6 1e-9 window_max_ns 59.6 1e-9}
    offset_cm_greater offset_cm {cm_offset_mv 10.1 1e-9 quad_offset_mv 3.0 1e-9 offset_mv 10.1 1e-9}
    offset_quad_greater offset_quad {cm_offset_mv 2.0 1e-9 quad_offset_mv 7.0 1e-9
        offset_mv 7.0 1e-9}
    restart_held held {restart_short_settle_ns 0.0 0 restart_long_settle_ns {2.5 * $ln100} 1e-6}
} {
    check levels_$test [list levels_expect $case $expected]
}

# vcm stays at zero after the last rise, so its settle time is the whole
# 60 ns segment and the delay is 60 ns less the cold 4*ln(100)
check levels_restart_never_comes {
    levels_expect never {restart_long_settle_ns 60.0 1e-9 settle_ns 60.0 1e-9
        restart_delay_ns {60.0 - 4.0 * $ln100} 1e-6}
}

check levels_script_restart_never_comes {
    set folder [file join $root build tests levels]
    file mkdir $folder
    set log [file join $folder never.err]
    set output [exec tclsh [file join $root bench levels.tcl] [file join $cases never] 2> $log]
    set handle [open $log]
    set message [read $handle]
    close $handle
    if {![string match "*levels: vcm_v never settled in restart_long*" $message]} {
        error "stderr holds '$message'"
    }
    if {[llength [split [string trim $output] \n]] != 26} {
        error "the script printed '$output'"
    }
    if {![regexp -line {^restart_long_settle_ns = 60$} $output]} {
        error "no restart_long_settle_ns = 60 in '$output'"
    }
}

foreach {broken pattern} {
    no_tran "levels: cannot read *levels_tran.txt"
    no_op "levels: cannot read *levels_op.txt"
    garbled "levels: *is not a finite number"
    short_row "levels: *expected 7 fields*"
    extra_column "levels: *header*"
    header_missing "levels: *header*"
    header_renamed "levels: *header*"
    not_increasing "levels: *does not increase"
    op_repeated "levels: *unexpected or repeated 'vcm_v'"
    op_missing "levels: *no tap_quad_v"
    op_unknown "levels: *unexpected or repeated 'vbias_v'"
    op_garbled "levels: *cannot read 'pd_ua nan'"
    op_negative "levels: *pd_ua -0.01 is negative"
    two_rises "levels: *2 rising and 2 falling edges*"
    starts_high "levels: *en_v starts high"
    cold_short "levels: *cold segment lasts 24.6 ns*"
    equal_lows "levels: *cannot be told apart"
    final_zero "levels: *final value of vquad_v*"
} {
    check levels_$broken [list expect_error [list levels_case $broken] $pattern]
}

check levels_script_fails {
    expect_script_fails levels.tcl [file join $cases garbled]
}

check levels_script_signoff_dir {
    expect_script_first_line levels.tcl [file join $cases clean] "vcm_v = 1.0905"
}

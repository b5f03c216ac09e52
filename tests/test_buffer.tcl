# Buffer measure cases

source [file join $root bench buffer.tcl]
set buffer_cases [file join $root tests cases buffer]

proc buffer_case {name} {
    global buffer_cases
    return [buffer::figures [file join $buffer_cases $name]]
}

# Check some figures of one case, given as name, value and tolerance
proc buffer_expect {case expected} {
    set figures [buffer_case $case]
    foreach {name value tolerance} $expected {
        expect_near $name [dict get $figures $name] [uplevel #0 [list expr $value]] $tolerance
    }
}

# Each output approaches its final value from zero after every en rise with the
# segment's time constant, so it enters its 1 % band tau*ln(100) after the rise.
# The clean case has time constants 3, 2 and 2.5 ns at code 7 (final 0.24 V) and
# 4, 3 and 3.5 ns at the top of the range (final 0.4 V) for the cold start and
# the restarts after 10 and 30 ns; its step output ramps at 50 V/us.
set ln100 [expr {log(100.0)}]

check buffer_clean {
    set figures [buffer_case clean]
    set names {final_level_v final_top_v settle_level_ns settle_top_ns settle_ns
        restart_delay_ns slew_v_per_us}
    if {[join [dict keys $figures]] ne [join $names]} {
        error "figures are [dict keys $figures]"
    }
    buffer_expect clean {
        final_level_v 0.24 1e-9 final_top_v 0.4 1e-9
        settle_level_ns {3.0 * $ln100} 1e-6 settle_top_ns {4.0 * $ln100} 1e-6
        settle_ns {4.0 * $ln100} 1e-6 restart_delay_ns {-0.5 * $ln100} 1e-6
        slew_v_per_us 50.0 1e-6}
}

foreach {test case expected} {
    settle_past_limit settle_past {settle_top_ns 30.1 1e-6 settle_ns 30.1 1e-6}
    settle_inside_limit settle_inside {settle_top_ns 29.9 1e-6 settle_ns 29.9 1e-6}
    settle_level_slower level_slower {settle_level_ns {5.0 * $ln100} 1e-6 settle_ns {5.0 * $ln100} 1e-6}
    restart_short_past restart_past {restart_delay_ns 1.1 1e-6}
    restart_long_inside restart_inside {restart_delay_ns 0.9 1e-6}
    restart_level_worse restart_level_worse {restart_delay_ns 1.5 1e-6}
    slew_past_limit slew_past {slew_v_per_us 15.9 1e-6}
    slew_inside_limit slew_inside {slew_v_per_us 16.1 1e-6}
    slew_flat step_flat {slew_v_per_us 0.0 0}
} {
    check buffer_$test [list buffer_expect $case $expected]
}

# The output stays at zero after the last rise, so that segment counts whole:
# 225 ns less the rise at 165 ns
check buffer_restart_never_comes {
    buffer_expect never {settle_top_ns 60.0 1e-9 settle_ns 60.0 1e-9
        restart_delay_ns {60.0 - 4.0 * $ln100} 1e-6}
}

foreach {broken pattern} {
    step_starts_high "buffer: *starts above 20 %*"
    step_missing "buffer: *the input never steps up"
    step_short "buffer: *ends 24.95 ns after the step*"
    final_zero "buffer: *final output is 0*"
    garbled "levels: *is not a finite number"
    short_row "levels: *expected 3 fields*"
    header_swapped "levels: *header*"
    two_rises "levels: *2 rising and 2 falling edges*"
    op_missing "buffer: *no top_v"
    op_zero "buffer: vdd_v 0 is not positive"
    no_step "levels: cannot read *buffer_step.txt"
} {
    check buffer_$broken [list expect_error [list buffer_case $broken] $pattern]
}

check buffer_script_fails {
    expect_script_fails buffer.tcl [file join $buffer_cases garbled]
}

check buffer_script_signoff_dir {
    expect_script_first_line buffer.tcl [file join $buffer_cases clean] "final_level_v = 0.24"
}

check buffer_script_never_settles {
    set folder [file join $root build tests buffer]
    file mkdir $folder
    set log [file join $folder never.err]
    exec tclsh [file join $root bench buffer.tcl] [file join $buffer_cases never] 2> $log
    set handle [open $log]
    set message [read $handle]
    close $handle
    if {![string match "*buffer: buffer_top.txt never settled in restart_long*" $message]} {
        error "stderr holds '$message'"
    }
}

# Trim ladder measure cases

source [file join $root bench ladder.tcl]
set ladder_cases [file join $root tests cases ladder]

proc ladder_case {name} {
    global ladder_cases
    return [ladder::figures [file join $ladder_cases $name]]
}

# Check some figures of one case, given as name, value and tolerance
proc ladder_expect {case expected} {
    set figures [ladder_case $case]
    foreach {name value tolerance} $expected {
        expect_near $name [dict get $figures $name] [uplevel #0 [list expr $value]] $tolerance
    }
}

# The clean case has every tap at vdd*(5/24 + (code - 7.5)/60) at 1.2 V but code 4,
# which is 2 mV low, vref 1.5 mV low and 51.2 uA at code 9. After each en rise
# the tap, vref, b2 and b3 approach their levels from zero with time constants
# tap 2, 1.5, 1.8 ns, vref 1.5, 1.2, 1.0 ns, b2 3.0, 2.5, 2.8 ns and b3 2.8, 2.6,
# 3.2 ns, entering the 1 % band tau*ln(100) after the rise. After the code changes
# 7 to 8, 8 to 0, 0 to 15 and 15 to 7 the tap approaches the new level from the old
# with 1.0, 0.8, 1.2 and 0.6 ns, entering the band tau*ln(|step|/(0.01*new)) later.
set ln100 [expr {log(100.0)}]

check ladder_clean {
    set figures [ladder_case clean]
    set names {step_min_mv step_max_mv tap_error_mv vref_error_mv level_error_mv supply_ua
        tap_wake_ns vref_wake_ns wake_ns path_settle_ns code_settle_ns}
    if {[join [dict keys $figures]] ne [join $names]} {
        error "figures are [dict keys $figures]"
    }
    ladder_expect clean {
        step_min_mv 18.0 1e-6 step_max_mv 22.0 1e-6 tap_error_mv 2.0 1e-6
        vref_error_mv 1.5 1e-6 level_error_mv 2.0 1e-6 supply_ua 51.2 1e-9
        tap_wake_ns {2.0 * $ln100} 1e-6 vref_wake_ns {1.5 * $ln100} 1e-6
        wake_ns {2.0 * $ln100} 1e-6 path_settle_ns {3.2 * $ln100} 1e-6
        code_settle_ns {1.2 * log(75.0)} 1e-6}
}

foreach {test case expected} {
    step_under_limit step_small {step_min_mv 9.9 1e-6 step_max_mv 20.0 1e-6}
    step_over_limit step_large {step_max_mv 25.1 1e-6 tap_error_mv 5.1 1e-6 level_error_mv 5.1 1e-6}
    error_inside_limit error_inside {tap_error_mv 4.9 1e-6 step_min_mv 15.1 1e-6 step_max_mv 24.9 1e-6}
    step_negative not_monotonic {step_min_mv -5.0 1e-6 step_max_mv 45.0 1e-6}
    vref_error_greater vref_worse {vref_error_mv 5.1 1e-6 tap_error_mv 2.0 1e-6 level_error_mv 5.1 1e-6}
    supply_at_code_0 supply_first {supply_ua 51.2 1e-9}
    vref_slower vref_slower {vref_wake_ns {3.0 * $ln100} 1e-6 wake_ns {3.0 * $ln100} 1e-6}
    b2_slower b2_slower {path_settle_ns {3.5 * $ln100} 1e-6}
    wake_over_limit wake_past {tap_wake_ns 30.1 1e-6 wake_ns 30.1 1e-6}
    path_over_limit path_past {path_settle_ns 25.1 1e-6}
    path_inside_limit path_inside {path_settle_ns 24.9 1e-6}
    code_worst_first code_first {code_settle_ns {3.0 * log(100.0 * 0.02 / 0.26)} 1e-6}
    code_over_limit code_past {code_settle_ns 30.1 1e-6}
} {
    check ladder_$test [list ladder_expect $case $expected]
}

# The tap stays at zero after the last rise, so the whole segment to the first
# code change counts: 230 ns less the rise at 165 ns
check ladder_wake_never_comes {
    ladder_expect wake_never {tap_wake_ns 65.0 1e-9 wake_ns 65.0 1e-9}
}

foreach {broken pattern} {
    code_never "ladder: *the tap ends at 0.1 V after code 0 to 15, not at the level of code 15*"
    three_changes "ladder: *3 code changes, expected 4"
    change_early "ladder: *the code changes before the last enable"
    final_zero "ladder: *final value of tap_v is 0*"
    codes_short "ladder: *holds 15 codes, expected 16"
    codes_repeated "ladder: *code '1' is out of range or repeated"
    codes_range "ladder: *code '16' is out of range or repeated"
    codes_fraction "ladder: *code '3.5' is out of range or repeated"
    codes_garbled "ladder: *'nan' is not a finite number"
    codes_header "ladder: *header 'code tap_v supply_ua vref_v'*"
    tran_garbled "levels: *is not a finite number"
    op_missing "ladder: *no pd_ua"
    op_zero "ladder: vdd_v 0.0 is not positive"
    no_tran "levels: cannot read *ladder_tran.txt"
} {
    check ladder_$broken [list expect_error [list ladder_case $broken] $pattern]
}

check ladder_script_fails {
    expect_script_fails ladder.tcl [file join $ladder_cases codes_garbled]
}

check ladder_script_signoff_dir {
    expect_script_first_line ladder.tcl [file join $ladder_cases clean] "step_min_mv = 18"
}

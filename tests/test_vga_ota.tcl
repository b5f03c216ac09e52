# VGA OTA measure cases

source [file join $root bench vga_ota.tcl]
set cases [file join $root tests cases vga_ota]

proc vga_ota_case {name} {
    global cases
    return [vga_ota::figures [file join $cases $name]]
}

check vga_ota_clean {
    set figures [vga_ota_case clean]
    expect_near ratio_00 [dict get $figures ratio_00] 2.815 1e-6
    expect_near ratio_15 [dict get $figures ratio_15] 2.515 1e-6
    expect_near step_max_pct [dict get $figures step_max_pct] [expr {0.02 / 2.515 * 100}] 1e-6
    expect_near spare_steps [dict get $figures spare_steps] 6 0
    expect_near slope_pct_per_mv [dict get $figures slope_pct_per_mv] [expr {-0.02 / 2.68 * 100 / 20}] 1e-6
    expect_near trim_code [dict get $figures trim_code] 7 0
    expect_near gm_large_ms [dict get $figures gm_large_ms] 8.0 1e-6
    expect_near gm_small_ms [dict get $figures gm_small_ms] [expr {8.0 / 2.675}] 1e-6
    expect_near phase_deg [dict get $figures phase_deg] -0.8 1e-6
    expect_near branch_min_pct [dict get $figures branch_min_pct] 40.0 1e-6
    expect_near stack_margin_v [dict get $figures stack_margin_v] 0.09 1e-9
    expect_near ota_pd_ua [dict get $figures ota_pd_ua] 0.01 1e-9
}

# one figure of one case
proc vga_ota_expect {case name value tolerance} {
    expect_near $name [dict get [vga_ota_case $case] $name] $value $tolerance
}

# worst, least and greatest in both orders, and cases just past each limit
foreach {test case name value tolerance} {
    phase_worst_first phase_first phase_deg 0.9 1e-6
    phase_past_limit phase_past phase_deg -1.21 1e-6
    branch_least_last phase_first branch_min_pct 40.0 1e-6
    branch_past_limit branch_low branch_min_pct 29.9 1e-6
    step_last step_last step_max_pct 1.11 1e-6
    step_first step_first step_max_pct 1.11 1e-6
    spare_past_limit spare_zero spare_steps 0 0
    spare_at_limit spare_one spare_steps 1 0
    load_least load_least stack_margin_v 0.049 1e-9
    tail_least tail_least stack_margin_v 0.049 1e-9
} {
    check vga_ota_$test [list vga_ota_expect $case $name $value $tolerance]
}

check vga_ota_target_outside {
    set figures [vga_ota_case outside]
    expect_near spare_steps [dict get $figures spare_steps] -1 0
    if {[dict exists $figures slope_pct_per_mv]} {
        error "a slope is printed for a range that does not hold the target"
    }
}

foreach broken {missing truncated out_of_order garbled short_line zero_small missing_op
        repeated_op garbled_op} {
    check vga_ota_$broken [list expect_error [list vga_ota_case $broken] vga_ota:*]
}

check vga_ota_script_fails {
    expect_script_fails vga_ota.tcl [file join $cases garbled]
}

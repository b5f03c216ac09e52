# OTA array measure cases

source [file join $root bench ota_array_gm.tcl]
set cases [file join $root tests cases ota_array]

check ota_array_gm_clean {
    set figures [ota_array_figures [file join $cases clean]]
    expect_near gm_large_ms [dict get $figures gm_large_ms] 8.0 1e-6
    expect_near gm_small_ms [dict get $figures gm_small_ms] 3.0 1e-6
    expect_near gm_ratio [dict get $figures gm_ratio] [expr {8.0 / 3.0}] 1e-6
    expect_near gm_phase_deg [dict get $figures gm_phase_deg] 1.0 1e-4
}

check ota_array_gm_phase_sense {
    set figures [ota_array_figures [file join $cases large_leads_small]]
    expect_near gm_phase_deg [dict get $figures gm_phase_deg] -1.0 1e-4
}

check ota_array_gm_ratio_order {
    set figures [ota_array_figures [file join $cases small_above_large]]
    expect_near gm_ratio [dict get $figures gm_ratio] 0.375 1e-6
}

foreach broken {garbled truncated two_points zero missing} {
    check ota_array_gm_$broken [list expect_error [list ota_array_figures [file join $cases $broken]] *]
}

check ota_array_gm_script_fails {
    if {![catch {exec tclsh [file join $root bench ota_array_gm.tcl] [file join $cases garbled]}]} {
        error "the script exited 0 on a garbled file"
    }
}

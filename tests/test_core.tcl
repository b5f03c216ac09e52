# Core EVM and level measure cases

source [file join $root bench core.tcl]
set cases [file join $root tests cases core]

proc core_figures {name} {
    global cases
    set states [evm::read [file join $cases $name]]
    return [dict merge [evm::figures [dict get $states phasors]] \
        [dict create gain_db [core::gain_db $states] supply_ma [core::supply_ma $states] \
            repeat_pct [dict get $states repeat_pct]]]
}

proc core_expect {case name value tolerance} {
    expect_near $name [dict get [core_figures $case] $name] $value $tolerance
}

# Hand case at L/S = 2.6. With every point scaled by the same complex gain the
# least-squares gain is real in the ideal's frame. For 8-PSK the ideal points are
# (cos 22.5, sin 22.5) and the measured (L, S), so
#   EVM^2 = (L^2 + S^2) / (L cos 22.5 + S sin 22.5)^2 - 1
#         = 7.76 / (2.40209 + 0.38268)^2 - 1 = 7.76 / 7.75494 - 1, EVM = 2.554 %.
# For 16-QAM, per axis E[m^2] = (L^2 + S^2)/2 = 3.88 and the gain is (3L + S)/10 = 0.88
# against E[r^2] = 5, so
#   EVM^2 = 3.88 / (0.88^2 * 5) - 1 = 3.88 / 3.872 - 1, EVM = 4.545 %.
check evm_hand_case {
    set figures [core_figures hand]
    expect_near evm_8psk_pct [dict get $figures evm_8psk_pct] 2.554 0.002
    expect_near evm_16qam_pct [dict get $figures evm_16qam_pct] 4.545 0.002
    expect_near ratio [dict get $figures ratio] 2.6 1e-6
}

check evm_needs {
    set figures [core_figures hand]
    expect_near need_8psk [dict get $figures need_8psk] 2.41421 1e-5
    expect_near need_16psk [dict get $figures need_16psk] 5.02734 1e-5
    expect_near paper_4db_amplitude [dict get $figures paper_4db_amplitude] 1.58489 1e-5
    expect_near paper_4db_power [dict get $figures paper_4db_power] 2.51189 1e-5
}

# Lesser ratio, worst gain and largest supply in both orders. The gain cases hold
# one quadrant of large I and Q at 0.9 of 0.2 * 2.68 * sqrt(2) against an input of
# |0.95 - 0.15j| = 0.96177, so 20 log10(0.68222 / 0.96177) = -2.9826 dB.
foreach {test case name value tolerance} {
    ratio_i_less ratio_i_less ratio 2.6 1e-6
    ratio_q_less ratio_q_less ratio 2.6 1e-6
    ratio_i_of_q_less ratio_q_less ratio_i 2.7 1e-6
    gain_worst_first gain_first gain_db -2.9826 1e-3
    gain_worst_last gain_last gain_db -2.9826 1e-3
    supply_largest_last gain_last supply_ma 8.65 1e-9
    supply_largest_first gain_first supply_ma 8.5 1e-9
    repeat_within_limit repeat_within repeat_pct 0.04 1e-6
} {
    check evm_$test [list core_expect $case $name $value $tolerance]
}

# One of 16 points off by twice the small vector against an rms ideal of sqrt(10)
# small vectors gives about sqrt(4/16) / sqrt(10) = 16 %, far past the 5 % limit.
check evm_polarity_swapped {
    set value [dict get [core_figures polarity_swapped] evm_16qam_pct]
    if {$value < 10} {
        error "16-QAM EVM is $value % with a swapped polarity bit, expected above 10 %"
    }
}

foreach broken {repeat_past repeat_far garbled bad_bit short_line repeated_state
        wrong_repeat missing_state missing_file} {
    check evm_$broken [list expect_error [list core_figures $broken] evm:*]
}

check evm_figures_missing_state {
    set phasors [dict get [evm::read [file join $cases hand]] phasors]
    dict unset phasors {1 1 1 1}
    expect_error [list evm::figures $phasors] "evm: no state 1 1 1 1"
}

# level file
check core_levels_clean {
    set codes [core::read_levels [file join $cases levels_clean]]
    expect_near tt_27 [dict get $codes tt_27] 7 0
    expect_near ss_125 [dict get $codes ss_125] 9 0
}

foreach broken {levels_garbled levels_out_of_range levels_twice levels_short
        levels_no_header levels_missing_file} {
    check core_$broken [list expect_error [list core::read_levels [file join $cases $broken]] core:*]
}

check core_levels_no_corner {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_CORNER ff_125 SIGNOFF_SEED {}}
    set caught [catch {core::level_code [file join $cases levels_clean]} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {!$caught || ![string match "core: *has no code for ff_125" $message]} {
        error "expected no code for ff_125, got '$message'"
    }
}

check core_levels_sample_takes_typical {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_CORNER ss_125 SIGNOFF_SEED 3}
    set code [core::level_code [file join $cases levels_clean]]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    expect_near code $code 7 0
}

# sweep and the pick
proc pick_expect {ratios code} {
    expect_near pick [core::pick $ratios 2.68] $code 0
}

check core_sweep_ratios {
    set ratios [core::sweep_ratios [core::read_sweep [file join $cases sweep_clean]]]
    lassign [dict get $ratios 0] ratio_i ratio_q
    expect_near ratio_i $ratio_i 2.8 1e-6
    expect_near ratio_q $ratio_q 2.795 1e-6
    expect_near code [core::pick $ratios 2.68] 6 0
}

foreach {test ratios code} {
    nearest_above {0 {2.70 2.69} 1 {2.66 2.67} 2 {2.60 2.61}} 0
    nearest_below {0 {2.72 2.71} 1 {2.675 2.676} 2 {2.60 2.61}} 1
    lesser_decides {0 {2.80 2.68} 1 {2.69 2.70}} 0
    tie_takes_larger {3 {2.66 2.66} 4 {2.70 2.70}} 4
    tie_takes_larger_reversed {3 {2.70 2.70} 4 {2.66 2.66}} 3
} {
    check core_pick_$test [list pick_expect $ratios $code]
}

check core_pick_nothing {
    expect_error {core::pick {} 2.68} "core: no codes*"
}

foreach broken {sweep_missing sweep_garbled sweep_missing_file} {
    check core_$broken [list expect_error [list core::read_sweep [file join $cases $broken]] core:*]
}

proc core_outside_signoff {mode} {
    global root
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set caught [catch {exec tclsh [file join $root bench core.tcl] $mode 2>@1} message]
    array set ::env $saved
    if {!$caught || ![string match "*SIGNOFF_*is not set*" $message]} {
        error "the bench ran without signoff's variables: $message"
    }
}

check core_bench_outside_signoff {core_outside_signoff states}
check core_wakeup_outside_signoff {core_outside_signoff wakeup}

check core_bench_simulation_fails {
    set folder [file join $root build tests core_broken]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle ".include [file join $folder no_such_models.lib]"
    close $handle
    set handle [open [file join $folder cells.spice] w]
    puts $handle "* no cells"
    close $handle
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt_27 SIGNOFF_SEED {} \
        SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice]]
    set caught [catch {exec tclsh [file join $root bench core.tcl] states 2>@1} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {!$caught || ![string match "*core: *" $message]} {
        error "the bench did not fail on a deck that cannot run: $message"
    }
}

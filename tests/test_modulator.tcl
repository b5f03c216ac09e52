# EVM, trim pick and power-down measure cases of the modulator benches

source [file join $root bench modulator.tcl]
set cases [file join $root tests cases modulator]

proc core_figures {name} {
    global cases
    set states [evm::read [file join $cases $name]]
    return [dict merge [evm::figures [dict get $states phasors]] \
        [dict create gain_db [modulator::gain_db $states] supply_ma [modulator::supply_ma $states] \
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

# code file
check codes_clean {
    set codes [modulator::read_codes [file join $cases codes_clean]]
    expect_near tt_27 [dict get $codes tt_27] 7 0
    expect_near ss_125 [dict get $codes ss_125] 9 0
}

foreach broken {codes_garbled codes_out_of_range codes_twice codes_short
        codes_no_header codes_missing_file} {
    check $broken [list expect_error [list modulator::read_codes [file join $cases $broken]] modulator:*]
}

# run a script with signoff's corner and seed set, then restore the environment
proc with_corner {corner seed script} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_SEED $seed]
    set caught [catch {uplevel 1 $script} result]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return -code [expr {$caught ? "error" : "ok"}] $result
}

check codes_no_corner {
    set caught [catch {with_corner ff_125 {} {
        modulator::corner_code [file join $::cases codes_clean]}} message]
    if {!$caught || ![string match "modulator: *has no code for ff_125" $message]} {
        error "expected no code for ff_125, got '$message'"
    }
}

check codes_corner_takes_its_own {
    set code [with_corner ss_125 {} {modulator::corner_code [file join $::cases codes_clean]}]
    expect_near code $code 9 0
}

check codes_sample_takes_typical {
    set code [with_corner ss_125 3 {modulator::corner_code [file join $::cases codes_clean]}]
    expect_near code $code 7 0
}

# trim sweep: the four states of a code give I and Q apart by superposition
check trim_clean_ratios {
    set codes [modulator::code_figures [modulator::read_trim [file join $cases trim_clean]]]
    if {[dict size $codes] != 16} {
        error "[dict size $codes] codes"
    }
    expect_near ratio_i [dict get $codes 0 ratio_i] 2.8 1e-6
    expect_near ratio_q [dict get $codes 0 ratio_q] 2.795 1e-6
    expect_near ratio [dict get $codes 15 ratio] 2.495 1e-6
}

# the states of the hand case at L/S = 2.6 in I and Q give its EVMs (see evm_hand_case)
check trim_superposed_hand_case {
    set states [dict create {0 0 1 1} {2.6 -2.6} {1 0 1 1} {-2.6 -2.6} \
        {0 0 0 0} {1.0 -1.0} {1 0 0 0} {-1.0 -1.0}]
    set figures [evm::figures [modulator::superposed $states]]
    expect_near evm_8psk_pct [dict get $figures evm_8psk_pct] 2.554 0.002
    expect_near evm_16qam_pct [dict get $figures evm_16qam_pct] 4.545 0.002
    expect_near ratio [dict get $figures ratio] 2.6 1e-6
}

# the superposed states equal the measured ones where both exist
check trim_superposed_matches_states {
    set states [dict get [evm::read [file join $cases hand]] phasors]
    set four [dict create]
    foreach bits {{0 0 1 1} {1 0 1 1} {0 0 0 0} {1 0 0 0}} {
        dict set four $bits [dict get $states $bits]
    }
    dict for {bits value} [modulator::superposed $four] {
        foreach part {0 1} {
            expect_near "$bits part $part" [lindex $value $part] \
                [lindex [dict get $states $bits] $part] 1e-9
        }
    }
}

# clean sweep: ratio 2.80 falling 0.02 a code, Q 0.005 lower; the larger EVM is
# least near 2.68, at code 6 (I 2.68, Q 2.675)
check trim_clean_pick {
    set codes [modulator::code_figures [modulator::read_trim [file join $cases trim_clean]]]
    expect_near code [modulator::pick $codes] 6 0
}

foreach broken {trim_missing trim_garbled trim_foreign_state trim_missing_file} {
    check $broken [list expect_error [list modulator::read_trim [file join $cases $broken]] modulator:*]
}

# the pick on figures: code to ratio and both EVMs
proc code_case {list} {
    set codes [dict create]
    foreach {code ratio psk qam} $list {
        dict set codes $code [dict create ratio $ratio evm_8psk_pct $psk evm_16qam_pct $qam]
    }
    return $codes
}
proc pick_expect {list code} {
    expect_near pick [modulator::pick [code_case $list]] $code 0
}

foreach {test list code} {
    larger_evm_decides {0 2.70 3.0 3.5 1 2.66 3.3 3.2} 1
    larger_evm_decides_reversed {1 2.66 3.3 3.2 0 2.70 3.0 3.5} 1
    psk_decides {0 2.72 4.0 3.1 1 2.68 3.6 3.5} 1
    psk_decides_reversed {1 2.68 3.6 3.5 0 2.72 4.0 3.1} 1
    tie_takes_larger_ratio {3 2.66 3.5 3.4 4 2.70 3.4 3.5} 4
    tie_takes_larger_ratio_reversed {4 2.70 3.4 3.5 3 2.66 3.5 3.4} 4
    floor_just_inside {0 2.6 2.5 3.8 1 2.7 3.9 3.0} 0
    floor_just_past {0 2.5999 2.5 3.8 1 2.7 3.9 3.0} 1
} {
    check pick_$test [list pick_expect $list $code]
}

check pick_no_code_reaches_floor {
    expect_error {modulator::pick [code_case {0 2.59 2.4 4.6 1 2.5 2.0 5.5}]} \
        "modulator: no code reaches a ratio of 2.60"
}

check pick_nothing {
    expect_error {modulator::pick {}} "modulator: no code reaches*"
}

# trim_margin's limit is one code: the ends give 0, one in gives 1
foreach {code margin} {0 0 1 1 7 7 8 7 14 1 15 0} {
    check trim_margin_$code [list expect_near margin [modulator::margin $code] $margin 0]
}

# power-down: the largest current in both orders, and broken files
foreach {test case worst state} {
    largest_last powerdown_last 1.15 {1 1 1 1}
    largest_first powerdown_first 1.15 {0 0 0 0}
} {
    check powerdown_$test [list apply {{case worst state} {
        lassign [modulator::worst_powerdown [modulator::read_powerdown \
            [file join $::cases $case]]] current bits
        expect_near idd_ua $current $worst 1e-9
        if {$bits ne $state} {
            error "worst state is '$bits', expected '$state'"
        }
    }} $case $worst $state]
}

foreach broken {powerdown_garbled powerdown_missing powerdown_twice powerdown_bad_bit
        powerdown_missing_file} {
    check $broken [list expect_error [list modulator::read_powerdown [file join $cases $broken]] modulator:*]
}

proc bench_outside_signoff {mode} {
    global root
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set caught [catch {exec tclsh [file join $root bench modulator.tcl] $mode 2>@1} message]
    array set ::env $saved
    if {!$caught || ![string match "*SIGNOFF_*is not set*" $message]} {
        error "the bench ran without signoff's variables: $message"
    }
}

foreach mode {states trim wakeup powerdown} {
    check bench_${mode}_outside_signoff [list bench_outside_signoff $mode]
}

check bench_simulation_fails {
    set folder [file join $root build tests modulator_broken]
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
    set caught [catch {exec tclsh [file join $root bench modulator.tcl] states 2>@1} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {!$caught || ![string match "*modulator: *" $message]} {
        error "the bench did not fail on a deck that cannot run: $message"
    }
}

# the split deck feeds every instance of the block through its own ammeter
check split_deck_instances {
    set deck [file join $root build tests modulator_split.sp]
    file mkdir [file dirname $deck]
    exec tclsh [file join $root bench study split.tcl] $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set names {xbias xcm xquad xotai xotaq xquadi xquadq xtia xladder xbufi xbufq}
    foreach name $names {
        if {![regexp -line "^$name (.* )?vdd_$name " $text]
                || ![regexp -line "^v$name vdd vdd_$name 0\$" $text]} {
            error "$name is not on its own ammeter"
        }
        if {![regexp -line "^echo \"large_${name}_ma = " $text]
                || ![regexp -line "^echo \"off_${name}_ua = " $text]} {
            error "$name's current is not printed"
        }
    }
    set count [llength [regexp -all -line -inline {^x\S+ } $text]]
    if {$count != [llength $names]} {
        error "$count instances, expected [llength $names]"
    }
}

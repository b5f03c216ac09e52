# Benches of the whole modulator: states, trim, wake-up and power-down

source [file join [file dirname [info script]] evm.tcl]
source [file join [file dirname [info script]] envelope.tcl]

namespace eval modulator {
    variable bench [file dirname [file normalize [info script]]]
    variable root [file dirname $bench]

    # the trim pick takes only codes whose ratio reaches the vector_ratio row
    variable ratio_floor 2.6

    # states of the trim bench: both vectors large and both small, b0 low and high
    variable trim_states {{0 0 1 1} {1 0 1 1} {0 0 0 0} {1 0 0 0}}
}

# Value of an environment variable that signoff sets, or an error
proc modulator::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "modulator: $name is not set; run this through signoff"
    }
    return $::env($name)
}

# Read the code file: comment lines, a header, then corner and code per line
proc modulator::read_codes {path} {
    set lines [phasor::lines modulator $path]
    set codes [dict create]
    set header ""
    foreach line $lines {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            if {[lrange $header 0 1] ne {corner code}} {
                error "modulator: $path: header '$line' does not start with corner,code"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "modulator: $path: cannot read '$line'"
        }
        lassign $fields corner code
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "modulator: $path: '$code' is not a code from 0 to 15"
        }
        if {[dict exists $codes $corner]} {
            error "modulator: $path: corner $corner appears twice"
        }
        dict set codes $corner $code
    }
    return $codes
}

# Trim code of the corner that signoff runs; mismatch samples use the typical corner's
proc modulator::corner_code {path} {
    set corner [env SIGNOFF_CORNER]
    set codes [read_codes $path]
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set corner tt_27
    }
    if {![dict exists $codes $corner]} {
        error "modulator: $path has no code for $corner"
    }
    return [dict get $codes $corner]
}

# Write the deck from its control file and the drive circuit, run it, and return
# the path of the file that it writes
proc modulator::simulate {name code output} {
    variable bench
    set folder [file normalize [env SIGNOFF_DIR]]
    set control [phasor::lines modulator [file join $bench $name.sp]]

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $control 0]
    puts $handle ".include [file normalize [env SIGNOFF_HEADER]]"
    puts $handle ".include [file normalize [env SIGNOFF_NETLIST]]"
    puts $handle ".param trim_code=$code"
    puts $handle ".include [file join $bench modulator_drive.sp]"
    puts $handle [join [lrange $control 1 end] \n]
    close $handle

    file delete -force [file join $folder $output]
    puts "modulator: running $name with trim code $code"
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "modulator: ngspice failed on $deck, see $log: $message"
    }
    set text [join [phasor::lines modulator $log] \n]
    if {[regexp -line {^(Error|.*[Ee]rror:).*$} $text line]} {
        error "modulator: $log reports '$line'"
    }
    set path [file join $folder $output]
    if {![file exists $path]} {
        error "modulator: ngspice wrote no $output, see $log"
    }
    return $path
}

# Gain of the states with both vectors large, the worst quadrant, in dB
proc modulator::gain_db {states} {
    set worst ""
    dict for {bits value} [dict get $states phasors] {
        if {[lindex $bits 2] != 1 || [lindex $bits 3] != 1} {
            continue
        }
        set input [dict get $states inputs $bits]
        set gain [expr {20.0 * log10([phasor::magnitude $value] \
            / [phasor::magnitude $input])}]
        if {$worst eq "" || $gain < $worst} {
            set worst $gain
        }
    }
    return $worst
}

# Largest supply current over the states, in mA
proc modulator::supply_ma {states} {
    return [tcl::mathfunc::max {*}[dict values [dict get $states supply]]]
}

# Print the figures of the states bench
proc modulator::states {} {
    variable root
    set code [corner_code [file join $root trim codes.csv]]
    set states [evm::read [simulate states $code states.txt]]
    set figures [evm::figures [dict get $states phasors]]
    puts [format "ratio = %.5f" [dict get $figures ratio]]
    puts [format "ratio_i = %.5f" [dict get $figures ratio_i]]
    puts [format "ratio_q = %.5f" [dict get $figures ratio_q]]
    puts [format "evm_8psk_pct = %.4f" [dict get $figures evm_8psk_pct]]
    puts [format "evm_16qam_pct = %.4f" [dict get $figures evm_16qam_pct]]
    puts [format "gain_db = %.3f" [gain_db $states]]
    puts [format "supply_ma = %.4f" [supply_ma $states]]
    puts [format "repeat_pct = %.5f" [dict get $states repeat_pct]]
    puts [format "trim_code = %d" $code]
    puts [format "need_8psk = %.4f" [dict get $figures need_8psk]]
    puts [format "need_16psk = %.4f" [dict get $figures need_16psk]]
    puts [format "paper_4db_amplitude = %.4f" [dict get $figures paper_4db_amplitude]]
    puts [format "paper_4db_power = %.4f" [dict get $figures paper_4db_power]]
}

# Read the trim file: per line the code, b0 b1 b2_sel b3_sel and the output phasor,
# the four trim states at each of the 16 codes. Returns a dict of code to a dict of
# state to phasor.
proc modulator::read_trim {path} {
    variable trim_states
    set lines [phasor::lines modulator $path]
    set sweep [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "modulator: $path: cannot read '$line'"
        }
        set code [lindex $fields 0]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "modulator: $path: '$code' is not a code from 0 to 15"
        }
        set bits [lrange $fields 1 4]
        if {$bits ni $trim_states} {
            error "modulator: $path: '$bits' is not a state of the trim bench"
        }
        foreach value [lrange $fields 5 6] {
            if {![phasor::number $value]} {
                error "modulator: $path: '$value' is not a finite number"
            }
        }
        if {[dict exists $sweep $code $bits]} {
            error "modulator: $path: code $code state '$bits' appears twice"
        }
        dict set sweep $code $bits [lrange $fields 5 6]
    }
    for {set code 0} {$code < 16} {incr code} {
        foreach bits $trim_states {
            if {![dict exists $sweep $code $bits]} {
                error "modulator: $path: no state '$bits' at code $code"
            }
        }
    }
    return $sweep
}

# Half the difference and half the sum of two phasors
proc modulator::half_difference {a b} {
    return [list [expr {([lindex $a 0] - [lindex $b 0]) / 2.0}] \
        [expr {([lindex $a 1] - [lindex $b 1]) / 2.0}]]
}
proc modulator::half_sum {a b} {
    return [list [expr {([lindex $a 0] + [lindex $b 0]) / 2.0}] \
        [expr {([lindex $a 1] + [lindex $b 1]) / 2.0}]]
}

# The 16 states of one code by superposition of its I and Q vectors. Flipping b0
# flips I alone, so half the difference of the two states is I and half their sum Q.
proc modulator::superposed {states} {
    set vectors [dict create]
    foreach level {1 0} {
        set plain [dict get $states [list 0 0 $level $level]]
        set flipped [dict get $states [list 1 0 $level $level]]
        dict set vectors i $level [half_difference $plain $flipped]
        dict set vectors q $level [half_sum $plain $flipped]
    }
    set phasors [dict create]
    foreach b3_sel {0 1} {
        foreach b2_sel {0 1} {
            foreach b1 {0 1} {
                foreach b0 {0 1} {
                    lassign [dict get $vectors i $b2_sel] ir ii
                    lassign [dict get $vectors q $b3_sel] qr qi
                    set si [evm::sign $b0]
                    set sq [evm::sign $b1]
                    dict set phasors [list $b0 $b1 $b2_sel $b3_sel] [list \
                        [expr {$si * $ir + $sq * $qr}] [expr {$si * $ii + $sq * $qi}]]
                }
            }
        }
    }
    return $phasors
}

# Figures of each code: a dict of code to ratio, ratio_i, ratio_q, evm_8psk_pct and
# evm_16qam_pct
proc modulator::code_figures {sweep} {
    set codes [dict create]
    dict for {code states} $sweep {
        set figures [evm::figures [superposed $states]]
        foreach name {ratio ratio_i ratio_q evm_8psk_pct evm_16qam_pct} {
            dict set codes $code $name [dict get $figures $name]
        }
    }
    return $codes
}

# Code that minimises the larger of the two EVMs among the codes whose ratio
# reaches the floor; of two codes with equal EVM, the one with the larger ratio,
# which keeps further from the vector_ratio row
proc modulator::pick {codes} {
    variable ratio_floor
    set best ""
    dict for {code figures} $codes {
        set ratio [dict get $figures ratio]
        if {$ratio < $ratio_floor} {
            continue
        }
        set worst [expr {max([dict get $figures evm_8psk_pct], [dict get $figures evm_16qam_pct])}]
        if {$best eq "" || $worst < $best_worst
                || ($worst == $best_worst && $ratio > $best_ratio)} {
            set best $code
            set best_worst $worst
            set best_ratio $ratio
        }
    }
    if {$best eq ""} {
        error [format "modulator: no code reaches a ratio of %.2f" $ratio_floor]
    }
    return $best
}

# Codes between a code and the nearer end of the 4-bit range
proc modulator::margin {code} {
    return [expr {min($code, 15 - $code)}]
}

# Print the figures of the trim bench: the pick, its margin and drift against
# trim/codes.csv, the largest ratio of the range and every code's figures. The
# deck sets every code itself; the sweep is written and measured before the
# recorded code is read, so that the search can run before trim/codes.csv exists.
proc modulator::trim {} {
    variable root
    set codes [code_figures [read_trim [simulate trim 7 trim.txt]]]
    set code [pick $codes]
    set ratios {}
    foreach each [lsort -integer [dict keys $codes]] {
        dict with codes $each {
            puts [format "ratio_code_%d = %.5f" $each $ratio]
            puts [format "evm_code_%d_pct = %.4f" $each [expr {max($evm_8psk_pct, $evm_16qam_pct)}]]
            lappend ratios $ratio
        }
    }
    dict with codes $code {
        puts [format "trim_ratio = %.5f" $ratio]
        puts [format "trim_evm_8psk_pct = %.4f" $evm_8psk_pct]
        puts [format "trim_evm_16qam_pct = %.4f" $evm_16qam_pct]
    }
    puts [format "trim_code = %d" $code]
    puts [format "trim_margin = %d" [margin $code]]
    puts [format "ratio_range = %.5f" [tcl::mathfunc::max {*}$ratios]]
    set recorded [corner_code [file join $root trim codes.csv]]
    puts [format "recorded_code = %d" $recorded]
    puts [format "code_drift = %d" [expr {abs($code - $recorded)}]]
}

# Print the figures of the wake-up bench
proc modulator::wakeup {} {
    variable root
    set code [corner_code [file join $root trim codes.csv]]
    simulate wakeup $code wakeup.txt
    dict for {name value} [envelope::figures [file normalize [env SIGNOFF_DIR]]] {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "trim_code = %d" $code]
}

# Read the power-down file: per line b0 b1 b2_sel b3_sel and the supply current in
# uA, each of the 16 states once. Returns a dict of state to current.
proc modulator::read_powerdown {path} {
    set lines [phasor::lines modulator $path]
    set currents [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "modulator: $path: cannot read '$line'"
        }
        set bits [lrange $fields 0 3]
        foreach bit $bits {
            if {$bit ne "0" && $bit ne "1"} {
                error "modulator: $path: '$bits' is not a state"
            }
        }
        set current [lindex $fields 4]
        if {![phasor::number $current]} {
            error "modulator: $path: '$current' is not a finite number"
        }
        if {[dict exists $currents $bits]} {
            error "modulator: $path: state '$bits' appears twice"
        }
        dict set currents $bits $current
    }
    if {[dict size $currents] != 16} {
        error "modulator: $path: [dict size $currents] states, expected 16"
    }
    return $currents
}

# Worst power-down current and its state
proc modulator::worst_powerdown {currents} {
    set worst ""
    dict for {bits current} $currents {
        if {$worst eq "" || $current > $worst} {
            set worst $current
            set state $bits
        }
    }
    return [list $worst $state]
}

# Print the figures of the power-down bench
proc modulator::powerdown {} {
    variable root
    set code [corner_code [file join $root trim codes.csv]]
    set currents [read_powerdown [simulate powerdown $code powerdown.txt]]
    lassign [worst_powerdown $currents] worst state
    puts [format "idd_ua = %.6g" $worst]
    puts [format "idd_least_ua = %.6g" [tcl::mathfunc::min {*}[dict values $currents]]]
    puts [format "idd_worst_state = %d" [expr {[lindex $state 0] + 2 * [lindex $state 1] \
        + 4 * [lindex $state 2] + 8 * [lindex $state 3]}]]
    puts [format "trim_code = %d" $code]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        states { modulator::states }
        trim { modulator::trim }
        wakeup { modulator::wakeup }
        powerdown { modulator::powerdown }
        default { error "modulator: usage: tclsh bench/modulator.tcl states|trim|wakeup|powerdown" }
    }
}

# Core benches: states and level sweep of modulator_core

source [file join [file dirname [info script]] evm.tcl]
source [file join [file dirname [info script]] envelope.tcl]

namespace eval core {
    variable bench [file dirname [file normalize [info script]]]
    variable root [file dirname $bench]

    # ratio that the level search aims at, where both schemes cost 3.55 % of EVM
    variable target 2.68

    # states of the sweep: large I and Q with each polarity bit flipped, and small
    variable sweep_states {{0 0 1 1} {1 0 1 1} {0 1 1 1} {0 0 0 0} {1 0 0 0} {0 1 0 0}}
}

# Value of an environment variable that signoff sets, or an error
proc core::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "core: $name is not set; run this through signoff"
    }
    return $::env($name)
}

# Read the level file: comment lines, a header, then corner and code per line
proc core::read_levels {path} {
    set lines [phasor::lines core $path]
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
                error "core: $path: header '$line' does not start with corner,code"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "core: $path: cannot read '$line'"
        }
        lassign $fields corner code
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "core: $path: '$code' is not a code from 0 to 15"
        }
        if {[dict exists $codes $corner]} {
            error "core: $path: corner $corner appears twice"
        }
        dict set codes $corner $code
    }
    return $codes
}

# Code of the corner that signoff runs; mismatch samples use the typical corner's
proc core::level_code {path} {
    set codes [read_levels $path]
    set corner [env SIGNOFF_CORNER]
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set corner tt_27
    }
    if {![dict exists $codes $corner]} {
        error "core: $path has no code for $corner"
    }
    return [dict get $codes $corner]
}

# Write the deck from its control file and the drive circuit, run it, and return
# the path of the file that it writes
proc core::simulate {name code output} {
    variable bench
    set folder [file normalize [env SIGNOFF_DIR]]
    set control [phasor::lines core [file join $bench $name.sp]]

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $control 0]
    puts $handle ".include [file normalize [env SIGNOFF_HEADER]]"
    puts $handle ".include [file normalize [env SIGNOFF_NETLIST]]"
    puts $handle ".param level_code=$code"
    puts $handle ".include [file join $bench core_drive.sp]"
    puts $handle [join [lrange $control 1 end] \n]
    close $handle

    file delete -force [file join $folder $output]
    puts "core: running $name with level code $code"
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "core: ngspice failed on $deck, see $log: $message"
    }
    set text [join [phasor::lines core $log] \n]
    if {[regexp -line {^(Error|.*[Ee]rror:).*$} $text line]} {
        error "core: $log reports '$line'"
    }
    set path [file join $folder $output]
    if {![file exists $path]} {
        error "core: ngspice wrote no $output, see $log"
    }
    return $path
}

# Gain of the states with both vectors large, the worst quadrant, in dB
proc core::gain_db {states} {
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
proc core::supply_ma {states} {
    return [tcl::mathfunc::max {*}[dict values [dict get $states supply]]]
}

# Print the figures of the states bench
proc core::states {} {
    variable root
    set code [level_code [file join $root trim levels.csv]]
    set states [evm::read [simulate core_states $code core_states.txt]]
    set figures [evm::figures [dict get $states phasors]]
    puts [format "core_ratio = %.5f" [dict get $figures ratio]]
    puts [format "core_ratio_i = %.5f" [dict get $figures ratio_i]]
    puts [format "core_ratio_q = %.5f" [dict get $figures ratio_q]]
    puts [format "core_evm_8psk_pct = %.4f" [dict get $figures evm_8psk_pct]]
    puts [format "core_evm_16qam_pct = %.4f" [dict get $figures evm_16qam_pct]]
    puts [format "core_gain_db = %.3f" [gain_db $states]]
    puts [format "core_supply_ma = %.4f" [supply_ma $states]]
    puts [format "core_repeat_pct = %.5f" [dict get $states repeat_pct]]
    puts [format "core_level_code = %d" $code]
    puts [format "need_8psk = %.4f" [dict get $figures need_8psk]]
    puts [format "need_16psk = %.4f" [dict get $figures need_16psk]]
    puts [format "paper_4db_amplitude = %.4f" [dict get $figures paper_4db_amplitude]]
    puts [format "paper_4db_power = %.4f" [dict get $figures paper_4db_power]]
}

# Print the figures of the wake-up bench
proc core::wakeup {} {
    variable root
    set code [level_code [file join $root trim levels.csv]]
    simulate core_wakeup $code core_wakeup.txt
    dict for {name value} [envelope::figures [file normalize [env SIGNOFF_DIR]]] {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "core_level_code = %d" $code]
}

# Read the sweep file: per line the code, b0 b1 b2_sel b3_sel and the output
# phasor, six states at each of the 16 codes. Returns a dict of code to a dict of
# state to phasor.
proc core::read_sweep {path} {
    set lines [phasor::lines core $path]
    set sweep [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "core: $path: cannot read '$line'"
        }
        set code [lindex $fields 0]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "core: $path: '$code' is not a code from 0 to 15"
        }
        set bits [lrange $fields 1 4]
        foreach value [lrange $fields 5 6] {
            if {![phasor::number $value]} {
                error "core: $path: '$value' is not a finite number"
            }
        }
        if {[dict exists $sweep $code $bits]} {
            error "core: $path: code $code state '$bits' appears twice"
        }
        dict set sweep $code $bits [lrange $fields 5 6]
    }
    for {set code 0} {$code < 16} {incr code} {
        foreach bits $core::sweep_states {
            if {![dict exists $sweep $code $bits]} {
                error "core: $path: no state '$bits' at code $code"
            }
        }
    }
    if {[dict size $sweep] != 16} {
        error "core: $path: codes other than 0 to 15"
    }
    return $sweep
}

# Half the difference of two phasors
proc core::half_difference {a b} {
    return [list [expr {([lindex $a 0] - [lindex $b 0]) / 2.0}] \
        [expr {([lindex $a 1] - [lindex $b 1]) / 2.0}]]
}

# I and Q ratio of each code: flipping b0 leaves twice the I vector, flipping b1
# twice the Q vector
proc core::sweep_ratios {sweep} {
    set ratios [dict create]
    dict for {code states} $sweep {
        set large_i [half_difference [dict get $states {0 0 1 1}] [dict get $states {1 0 1 1}]]
        set small_i [half_difference [dict get $states {0 0 0 0}] [dict get $states {1 0 0 0}]]
        set large_q [half_difference [dict get $states {0 0 1 1}] [dict get $states {0 1 1 1}]]
        set small_q [half_difference [dict get $states {0 0 0 0}] [dict get $states {0 1 0 0}]]
        dict set ratios $code [list \
            [expr {[phasor::magnitude $large_i] / [phasor::magnitude $small_i]}] \
            [expr {[phasor::magnitude $large_q] / [phasor::magnitude $small_q]}]]
    }
    return $ratios
}

# Code whose lesser ratio is nearest the target; of two equally near, the one with
# the larger ratio, which keeps further from the ratio row's floor
proc core::pick {ratios target} {
    set best ""
    dict for {code pair} $ratios {
        set ratio [tcl::mathfunc::min {*}$pair]
        set distance [expr {abs($ratio - $target)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $ratio > $best_ratio)} {
            set best $code
            set best_distance $distance
            set best_ratio $ratio
        }
    }
    if {$best eq ""} {
        error "core: no codes to pick from"
    }
    return $best
}

# Print the ratio of every code and the code nearest the target
proc core::sweep {} {
    set ratios [sweep_ratios [read_sweep [simulate core_sweep 0 core_sweep.txt]]]
    dict for {code pair} [lsort -integer -stride 2 -index 0 $ratios] {
        puts [format "ratio_code_%d = %.5f" $code [tcl::mathfunc::min {*}$pair]]
    }
    puts [format "level_code = %d" [pick $ratios $core::target]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        states { core::states }
        sweep { core::sweep }
        wakeup { core::wakeup }
        default { error "core: usage: tclsh bench/core.tcl states|sweep|wakeup" }
    }
}

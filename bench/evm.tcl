# EVM of the control states

source [file join [file dirname [info script]] phasor.tcl]

namespace eval evm {
    # largest difference between the first state and its repeat, in % of its magnitude
    variable repeat_limit_pct 0.05
}

# Read the states file: per line b0 b1 b2_sel b3_sel, the output phasor, the input
# phasor and the supply current. The 16 states come first, then the first state once
# more. Returns a dict with phasors, inputs and supply (each keyed by the state's
# bits) and repeat_pct.
proc evm::read {path} {
    set lines [phasor::lines evm $path]
    if {[llength $lines] != 17} {
        error "evm: $path holds [llength $lines] lines, expected 16 states and a repeat"
    }

    set phasors [dict create]
    set inputs [dict create]
    set supply [dict create]
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "evm: $path: cannot read '$line'"
        }
        set bits [lrange $fields 0 3]
        foreach bit $bits {
            if {$bit ne "0" && $bit ne "1"} {
                error "evm: $path: '$bit' is not a control bit in '$line'"
            }
        }
        foreach value [lrange $fields 4 8] {
            if {![phasor::number $value]} {
                error "evm: $path: '$value' is not a finite number"
            }
        }
        set out [lrange $fields 4 5]
        if {$index == 16} {
            if {$bits ne [lindex [dict keys $phasors] 0]} {
                error "evm: $path: the last line repeats '$bits', not the first state"
            }
            set first [dict get $phasors $bits]
            set difference [phasor::magnitude [list \
                [expr {[lindex $out 0] - [lindex $first 0]}] \
                [expr {[lindex $out 1] - [lindex $first 1]}]]]
            set repeat_pct [expr {100.0 * $difference / [phasor::magnitude $first]}]
            if {$repeat_pct > $evm::repeat_limit_pct} {
                error [format "evm: %s: the repeated first state differs by %.3f %%,\
                    more than %.3f %%" $path $repeat_pct $evm::repeat_limit_pct]
            }
            break
        }
        if {[dict exists $phasors $bits]} {
            error "evm: $path: state '$bits' appears twice"
        }
        dict set phasors $bits $out
        dict set inputs $bits [lrange $fields 6 7]
        dict set supply $bits [lindex $fields 8]
        incr index
    }
    return [dict create phasors $phasors inputs $inputs supply $supply \
        repeat_pct $repeat_pct]
}

# Polarity of a quad: b low routes the positive vector to sum_p
proc evm::sign {bit} {
    return [expr {$bit ? -1.0 : 1.0}]
}

# Mean of sign times phasor over the states whose magnitude bit has the given value;
# which is 0 for the I vector (b0, b2_sel) and 1 for Q (b1, b3_sel)
proc evm::vector {phasors which level} {
    set re 0.0
    set im 0.0
    set count 0
    dict for {bits value} $phasors {
        if {[lindex $bits [expr {$which + 2}]] != $level} {
            continue
        }
        set sign [sign [lindex $bits $which]]
        set re [expr {$re + $sign * [lindex $value 0]}]
        set im [expr {$im + $sign * [lindex $value 1]}]
        incr count
    }
    return [list [expr {$re / $count}] [expr {$im / $count}]]
}

# Ideal point of a state for the given large and small amplitudes. The Q input is
# driven 90 degrees behind I, so its axis is -j.
proc evm::ideal {bits large small} {
    lassign $bits b0 b1 b2_sel b3_sel
    set i [expr {[sign $b0] * ($b2_sel ? $large : $small)}]
    set q [expr {[sign $b1] * ($b3_sel ? $large : $small)}]
    return [list $i [expr {-$q}]]
}

# rms EVM in % after the least-squares complex gain, over the rms of the scaled ideal
proc evm::rms {phasors large small} {
    set cross_re 0.0
    set cross_im 0.0
    set ideal_power 0.0
    dict for {bits value} $phasors {
        lassign $value mr mi
        lassign [ideal $bits $large $small] ir ii
        set cross_re [expr {$cross_re + $mr * $ir + $mi * $ii}]
        set cross_im [expr {$cross_im + $mi * $ir - $mr * $ii}]
        set ideal_power [expr {$ideal_power + $ir * $ir + $ii * $ii}]
    }
    set gain_re [expr {$cross_re / $ideal_power}]
    set gain_im [expr {$cross_im / $ideal_power}]

    set error_power 0.0
    set scaled_power 0.0
    dict for {bits value} $phasors {
        lassign $value mr mi
        lassign [ideal $bits $large $small] ir ii
        set sr [expr {$gain_re * $ir - $gain_im * $ii}]
        set si [expr {$gain_re * $ii + $gain_im * $ir}]
        set error_power [expr {$error_power + ($mr - $sr) ** 2 + ($mi - $si) ** 2}]
        set scaled_power [expr {$scaled_power + $sr * $sr + $si * $si}]
    }
    return [expr {100.0 * sqrt($error_power / $scaled_power)}]
}

# The states of one scheme: 8-PSK takes b3_sel = not b2_sel, 16-QAM takes all
proc evm::scheme {phasors name} {
    if {$name eq "16qam"} {
        return $phasors
    }
    set picked [dict create]
    dict for {bits value} $phasors {
        if {[lindex $bits 2] != [lindex $bits 3]} {
            dict set picked $bits $value
        }
    }
    return $picked
}

# Figures of the 16 phasors, keyed by "b0 b1 b2_sel b3_sel"
proc evm::figures {phasors} {
    foreach b3_sel {0 1} {
        foreach b2_sel {0 1} {
            foreach b1 {0 1} {
                foreach b0 {0 1} {
                    if {![dict exists $phasors [list $b0 $b1 $b2_sel $b3_sel]]} {
                        error "evm: no state $b0 $b1 $b2_sel $b3_sel"
                    }
                }
            }
        }
    }
    if {[dict size $phasors] != 16} {
        error "evm: [dict size $phasors] states, expected 16"
    }

    set pi [expr {acos(-1.0)}]
    set ratio_i [expr {[phasor::magnitude [vector $phasors 0 1]] \
        / [phasor::magnitude [vector $phasors 0 0]]}]
    set ratio_q [expr {[phasor::magnitude [vector $phasors 1 1]] \
        / [phasor::magnitude [vector $phasors 1 0]]}]
    set psk_large [expr {cos($pi / 8.0)}]
    set psk_small [expr {sin($pi / 8.0)}]
    return [dict create \
        ratio_i $ratio_i \
        ratio_q $ratio_q \
        ratio [expr {min($ratio_i, $ratio_q)}] \
        evm_8psk_pct [rms [scheme $phasors 8psk] $psk_large $psk_small] \
        evm_16qam_pct [rms [scheme $phasors 16qam] 3.0 1.0] \
        need_8psk [expr {tan(3.0 * $pi / 8.0)}] \
        need_16psk [expr {1.0 / tan($pi / 16.0)}] \
        paper_4db_amplitude [expr {10.0 ** (4.0 / 20.0)}] \
        paper_4db_power [expr {10.0 ** (4.0 / 10.0)}]]
}

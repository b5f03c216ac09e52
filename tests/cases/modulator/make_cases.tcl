# Modulator measure cases

# Order of the states in a states file, the first repeated last
proc state_order {} {
    set order {}
    for {set state 0} {$state < 16} {incr state} {
        lappend order [list [expr {$state % 2}] [expr {($state / 2) % 2}] \
            [expr {($state / 4) % 2}] [expr {($state / 8) % 2}]]
    }
    return [concat $order [list [lindex $order 0]]]
}

# Output phasor of a state: I and Q vectors of the given large and small size, Q
# on the -j axis, the whole turned by 30 degrees and scaled by 0.2
proc point {bits large_i small_i large_q small_q} {
    lassign $bits b0 b1 b2_sel b3_sel
    set i [expr {($b0 ? -1 : 1) * ($b2_sel ? $large_i : $small_i)}]
    set q [expr {($b1 ? -1 : 1) * ($b3_sel ? $large_q : $small_q)}]
    set angle [expr {acos(-1.0) / 6.0}]
    set re [expr {0.2 * ($i * cos($angle) + $q * sin($angle))}]
    set im [expr {0.2 * ($i * sin($angle) - $q * cos($angle))}]
    return [list $re $im]
}

# Write a states file; lines maps a line index to a replacement text, scales a
# state's bits to a factor on its phasor, and the supply rises by step a line
proc write_states {name large_i large_q {lines {}} {scales {}} {step 0.01}} {
    set handle [open $name w]
    set index 0
    foreach bits [state_order] {
        lassign [point $bits $large_i 1.0 $large_q 1.0] re im
        set scale 1.0
        if {[dict exists $scales $bits]} {
            set scale [dict get $scales $bits]
        }
        set line [format "%s %.9f %.9f 0.95 -0.15 %.4f" $bits [expr {$re * $scale}] \
            [expr {$im * $scale}] [expr {8.5 + $step * $index}]]
        if {[dict exists $lines $index]} {
            set line [dict get $lines $index]
        }
        puts $handle $line
        incr index
    }
    close $handle
}

# the hand case and its ratios both ways
write_states hand 2.6 2.6
write_states ratio_i_less 2.6 2.7
write_states ratio_q_less 2.7 2.6

# one quadrant of large I and Q at 0.9 of its gain, first and last of the four, and
# the supply falling instead of rising
write_states gain_first 2.68 2.68 {} {{0 0 1 1} 0.9} -0.01
write_states gain_last 2.68 2.68 {} {{1 1 1 1} 0.9}

# one state with its I polarity swapped: state 1 carries the phasor of state 0
lassign [point {0 0 0 0} 2.68 1.0 2.68 1.0] re im
write_states polarity_swapped 2.68 2.68 [dict create 1 \
    [format "1 0 0 0 %.9f %.9f 0.95 -0.15 8.5" $re $im]]

# the repeat of the first state within its limit, just past it, and far off
foreach {name factor} {repeat_within 1.0004 repeat_past 1.0006 repeat_far 1.01} {
    write_states $name 2.68 2.68 [dict create 16 \
        [format "0 0 0 0 %.9f %.9f 0.95 -0.15 8.5" [expr {$re * $factor}] \
            [expr {$im * $factor}]]]
}

# broken files
write_states garbled 2.68 2.68 [dict create 5 "1 0 1 0 0.1x 0.2 0.95 -0.15 8.5"]
write_states bad_bit 2.68 2.68 [dict create 5 "1 0 2 0 0.1 0.2 0.95 -0.15 8.5"]
write_states short_line 2.68 2.68 [dict create 5 "1 0 1 0 0.1 0.2 0.95"]
write_states repeated_state 2.68 2.68 [dict create 5 "0 1 0 0 0.1 0.2 0.95 -0.15 8.5"]
write_states wrong_repeat 2.68 2.68 [dict create 16 "1 0 0 0 0.1 0.2 0.95 -0.15 8.5"]
write_states missing_state 2.68 2.68
set handle [open missing_state]
set kept [lreplace [split [string trim [read $handle]] \n] 9 9]
close $handle
set handle [open missing_state w]
puts $handle [join $kept \n]
close $handle

# code files
proc write_text {name text} {
    set handle [open $name w]
    puts -nonewline $handle $text
    close $handle
}
set header "# written by make_cases.tcl\ncorner,code,ratio,ratio_i,ratio_q,evm_8psk_pct,evm_16qam_pct\n"
write_text codes_clean "${header}tt_27,7,2.68,2.68,2.68,3.56,3.54\nss_125,9,2.67,2.67,2.68,3.4,3.6\n"
write_text codes_garbled "${header}tt_27,7x,2.68,2.68,2.68,3.56,3.54\n"
write_text codes_out_of_range "${header}tt_27,16,2.68,2.68,2.68,3.56,3.54\n"
write_text codes_twice "${header}tt_27,7,2.68,2.68,2.68,3.56,3.54\ntt_27,8,2.66,2.66,2.66,3.3,3.8\n"
write_text codes_short "${header}tt_27,7,2.68\n"
write_text codes_no_header "tt_27,7,2.68,2.68,2.68,3.56,3.54\n"

# trim files: four states per code, ratio 2.80 falling by 0.02 a code, and the
# Q ratio 0.005 below I
proc write_trim {name {drop {}}} {
    set handle [open $name w]
    for {set code 0} {$code < 16} {incr code} {
        set ratio [expr {2.80 - 0.02 * $code}]
        foreach bits {{0 0 1 1} {1 0 1 1} {0 0 0 0} {1 0 0 0}} {
            if {[list $code $bits] eq $drop} {
                continue
            }
            lassign [point $bits $ratio 1.0 [expr {$ratio - 0.005}] 1.0] re im
            puts $handle [format "%d %s %.9f %.9f" $code $bits $re $im]
        }
    }
    close $handle
}
write_trim trim_clean
write_trim trim_missing {12 {1 0 0 0}}
file copy -force trim_clean trim_garbled
set handle [open trim_garbled a]
puts $handle "3 0 0 1 1 0.1 nan"
close $handle
file copy -force trim_clean trim_foreign_state
set handle [open trim_foreign_state a]
puts $handle "3 0 1 1 1 0.1 0.2"
close $handle

# power-down files: the 16 states at 1 uA rising by 0.01 uA a state, the largest
# last or first
proc write_powerdown {name {lines {}} {reverse 0}} {
    set handle [open $name w]
    set order [lrange [state_order] 0 15]
    if {$reverse} {
        set order [lreverse $order]
    }
    set index 0
    foreach bits $order {
        set line [format "%s %.4f" $bits [expr {1.0 + 0.01 * $index}]]
        if {[dict exists $lines $index]} {
            set line [dict get $lines $index]
        }
        if {$line ne ""} {
            puts $handle $line
        }
        incr index
    }
    close $handle
}
write_powerdown powerdown_last
write_powerdown powerdown_first {} 1
write_powerdown powerdown_garbled {3 "1 1 0 0 1.0x"}
write_powerdown powerdown_missing {5 ""}
write_powerdown powerdown_twice {5 "0 0 0 0 1.0"}
write_powerdown powerdown_bad_bit {5 "2 0 1 0 1.0"}

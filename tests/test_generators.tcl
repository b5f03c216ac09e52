# Generator cases, with Magic's painting replaced by a recorder

set painted {}
proc box {args} { set ::lastbox $args }
proc paint {layer} { lappend ::painted $layer $::lastbox }
proc label {args} {}
proc port {args} {}
source [file join $root lib rivec rules.tcl]
source [file join $root lib rivec draw.tcl]
source [file join $root lib rivec guardring.tcl]
source [file join $root lib rivec pair.tcl]

# count rectangles of one layer
proc count_layer {layer} {
    set count 0
    foreach {name -} $::painted {
        if {$name eq $layer} { incr count }
    }
    return $count
}

check rule_unknown {
    expect_error {rivec::rule gat.nothing} "rivec: no rule named*"
}

check pair_gate_count {
    set ::painted {}
    set pair [rivec::pair -w 1.5 -l 0.13 -fingers 4 -count 1]
    if {[count_layer nmos] != 10 || [dict get $pair gates] != 10} {
        error "drew [count_layer nmos] gates, expected 10"
    }
    set ::painted {}
    rivec::pair -w 2 -l 0.2 -fingers 8 -count 2 -type p
    if {[count_layer pmos] != 18} {
        error "drew [count_layer pmos] gates, expected 18"
    }
}

check pair_fingers_odd_slot {
    expect_error {rivec::pair -fingers 6 -count 1} "*must be an even multiple*"
}

check pair_no_fingers {
    expect_error {rivec::pair -fingers 0 -count 1} "*must be an even multiple*"
}

check pair_fingers_at_limit {
    rivec::pair -fingers 4 -count 1
    expect_error {rivec::pair -fingers 2 -count 1} "*must be an even multiple*"
}

check pair_count_zero {
    expect_error {rivec::pair -count 0} "*count must be a positive integer"
}

check pair_width_at_limit {
    rivec::pair -w 1.26
}

check pair_width_past_limit {
    expect_error {rivec::pair -w 1.255} "*too narrow*"
}

check pair_length_past_limit {
    expect_error {rivec::pair -l 0.125} "*below the minimum*"
}

check pair_type_unknown {
    expect_error {rivec::pair -type x} "*type must be n or p"
}

check pair_tracks_apart {
    set pair [rivec::pair -w 1.5]
    set tops {}
    foreach net {db s da} {
        lassign [dict get $pair $net] layer x1 y1 x2 y2
        lappend tops $y1 $y2
    }
    lassign $tops - dbtop sbottom stop dabottom -
    if {$sbottom - $dbtop < 0.21 - 1e-9 || $dabottom - $stop < 0.21 - 1e-9} {
        error "Metal2 tracks closer than 0.21 um: $tops"
    }
}

check guardring_closed {
    set ::painted {}
    rivec::guardring -type p -box {0 0 10 5}
    if {[count_layer psd] != 4 || [count_layer psc] != 4 || [count_layer metal1] != 4} {
        error "ring drew [count_layer psd] sides and [count_layer psc] contact strips"
    }
}

check guardring_width_at_limit {
    rivec::guardring -box {0 0 1 1} -width 0.30
}

check guardring_too_thin {
    expect_error {rivec::guardring -box {0 0 1 1} -width 0.29} "*cannot hold a contact"
}

check guardring_nwell {
    set ::painted {}
    rivec::guardring -type n -box {0 0 10 5}
    if {[count_layer nwell] != 1 || [count_layer nsc] != 4} {
        error "n ring drew [count_layer nwell] wells and [count_layer nsc] contact strips"
    }
}

rename box {}
rename paint {}
rename label {}
rename port {}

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
source [file join $root lib rivec row.tcl]
source [file join $root lib rivec mirror.tcl]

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

# lower edge of each of the pair's Metal2 tracks, and the gaps between them
proc pair_tracks {w} {
    set pair [rivec::pair -w $w]
    set edges {}
    foreach net {db s da} {
        lassign [dict get $pair $net] layer x1 y1 x2 y2
        lappend edges $y1 $y2
    }
    lassign $edges b1 t1 b2 t2 b3 t3
    return [list [expr {$t1 - $b1}] [expr {$b2 - $t1}] [expr {$b3 - $t2}]]
}

check pair_tracks_at_wide_limit {
    lassign [pair_tracks 1.83] width gap1 gap2
    if {$width > 0.39 + 1e-9 || $gap1 < 0.21 - 1e-9 || $gap2 < 0.21 - 1e-9} {
        error "tracks $width um wide, $gap1 and $gap2 um apart"
    }
}

check pair_tracks_past_wide_limit {
    foreach w {1.84 2.0 4.0} {
        lassign [pair_tracks $w] width gap1 gap2
        if {$gap1 < 0.24 - 1e-9 || $gap2 < 0.24 - 1e-9} {
            error "w $w: tracks $width um wide, $gap1 and $gap2 um apart; at 0.21 um they would pass 0.39 um, so Mn.e needs 0.24 um"
        }
    }
}

check pair_tracks_wide_on_grid {
    foreach w {1.84 2.0 3.3 4.0} {
        foreach edge [pair_tracks $w] {
            if {abs($edge / 0.005 - round($edge / 0.005)) > 1e-6} {
                error "w $w gives a track edge of $edge um, off the 5 nm grid"
            }
        }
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

check row_gate_count {
    set ::painted {}
    set row [rivec::row -w 10 -l 0.13 -gates 3]
    if {[count_layer nmos] != 3 || [llength [dict get $row regions]] != 4} {
        error "drew [count_layer nmos] gates and [llength [dict get $row regions]] regions"
    }
}

check row_no_gates {
    expect_error {rivec::row -gates 0} "*gates must be a positive integer"
}

check row_width_past_limit {
    rivec::row -w 0.30
    expect_error {rivec::row -w 0.295} "*cannot hold a contact"
}

check row_length_past_limit {
    expect_error {rivec::row -l 0.125} "*below the minimum*"
}

# mirror of three devices, two of them on one gate net
proc small_mirror {args} {
    return [rivec::mirror -devices {ref out1 out2} -gates {bias bias trim} -w 2 -l 0.5 {*}$args]
}

check mirror_gate_count {
    set ::painted {}
    set mirror [small_mirror -slot 2]
    if {[count_layer nmos] != 14 || [dict get $mirror gates] != 14} {
        error "drew [count_layer nmos] gates, expected 3 x 2 x 2 + 2 dummies = 14"
    }
    foreach key {drain.ref drain.out1 drain.out2 gate.bias gate.trim source} {
        if {![dict exists $mirror $key]} {
            error "no terminal $key"
        }
    }
    if {[dict exists $mirror gate.ref]} {
        error "a gate track per device instead of per net"
    }
}

check mirror_slot_odd {
    expect_error {small_mirror -slot 3} "*slot must be an even number*"
}

check mirror_slot_zero {
    expect_error {small_mirror -slot 0} "*slot must be an even number*"
}

check mirror_gates_short {
    expect_error {rivec::mirror -devices {a b} -gates {bias}} "*one gate net is needed*"
}

check mirror_names_repeat {
    expect_error {rivec::mirror -devices {a a} -gates {x x}} "*names must differ"
}

check mirror_diode_unknown {
    expect_error {small_mirror -diode out3} "*diode out3 is not one of the devices"
}

check mirror_diode_tie {
    set ::painted {}
    set mirror [small_mirror -diode ref]
    if {[count_layer via2] != 2 || [count_layer metal3] != 1} {
        error "diode tie drew [count_layer via2] via2 cuts and [count_layer metal3] Metal3 straps"
    }
    lassign [dict get $mirror bbox] left
    lassign [dict get $mirror drain.ref] - trackleft
    if {$left >= $trackleft} {
        error "the box does not take in the tie left of the tracks"
    }
}

check mirror_one_device {
    expect_error {rivec::mirror -devices {a} -gates {x}} "*at least two devices"
}

# ten tracks of 0.2 um with 0.21 um between them and 0.12 um of inset each side
check mirror_width_at_limit {
    set devices {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9}
    rivec::mirror -devices $devices -gates [lrepeat 10 bias] -w 4.13
    expect_error {rivec::mirror -devices $devices -gates [lrepeat 10 bias] -w 4.125} "*too narrow for 10 Metal2 tracks"
}

check mirror_wide_tracks_apart {
    set mirror [rivec::mirror -devices {a b} -gates {x x} -w 10]
    lassign [dict get $mirror drain.a] - - - - atop
    lassign [dict get $mirror drain.b] - - bbottom - -
    if {$bbottom - $atop < 0.24 - 1e-9} {
        error "tracks wider than 0.39 um stand [expr {$bbottom - $atop}] um apart, below Mn.e"
    }
}

check mirror_tracks_on_grid {
    set mirror [small_mirror]
    foreach key {drain.ref drain.out1 drain.out2} {
        lassign [dict get $mirror $key] - - y1 - y2
        set centre [expr {($y1 + $y2) / 2.0 / 0.005}]
        if {abs($centre - round($centre)) > 1e-6} {
            error "$key centre [expr {($y1 + $y2) / 2.0}] is off the 5 nm grid"
        }
    }
}

rename box {}
rename paint {}
rename label {}
rename port {}

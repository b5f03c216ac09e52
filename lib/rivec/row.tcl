# Transistor rows

namespace eval rivec {}

# Draw one row of gates on a common diffusion, with a contact column and a
# Metal1 stripe on every diffusion region. Options: -w finger width, -l length,
# -gates count, -type n or p, -x -y lower left of the diffusion. Returns a dict
# with the gates' left edges (gatex), the regions' centres (regions), the
# diffusion box (box) and the stripe half width (stripe).
proc rivec::row {args} {
    array set option {-w 1.0 -l 0.13 -gates 1 -type n -x 0 -y 0}
    array set option $args
    set w $option(-w)
    set l $option(-l)
    set x0 $option(-x)
    set y0 $option(-y)
    set gates $option(-gates)
    if {![string is integer -strict $gates] || $gates < 1} {
        error "rivec::row: gates must be a positive integer"
    }
    if {$l < [rule gat.width] - 1e-9} {
        error "rivec::row: l $l is below the minimum gate length"
    }
    if {$w < [rule cnt.size] + 2 * [rule cnt.act_enclosure] - 1e-9} {
        error "rivec::row: w $w cannot hold a contact"
    }
    switch $option(-type) {
        n { lassign {ndiff nmos ndc} diff device contact }
        p { lassign {pdiff pmos pdc} diff device contact }
        default { error "rivec::row: type must be n or p" }
    }

    # place gates along x
    set cut [rule cnt.size]
    set end [expr {[rule cnt.act_enclosure] + $cut + [rule cnt.act_to_gate]}]
    set inner [expr {2 * [rule cnt.act_to_gate] + $cut}]
    set pitch [expr {$l + $inner}]
    set gatex {}
    for {set i 0} {$i < $gates} {incr i} {
        lappend gatex [expr {$x0 + $end + $i * $pitch}]
    }
    set xend [expr {[lindex $gatex end] + $l + $end}]
    set ytop [expr {$y0 + $w}]

    # draw diffusion and gates
    rect $diff $x0 $y0 $xend $ytop
    foreach x $gatex {
        rect $device $x $y0 [expr {$x + $l}] $ytop
    }

    # contact every region and cover it with a Metal1 stripe
    set regions [list [expr {$x0 + [rule cnt.act_enclosure] + $cut / 2.0}]]
    for {set i 1} {$i < $gates} {incr i} {
        lappend regions [expr {[lindex $gatex $i] - $inner / 2.0}]
    }
    lappend regions [expr {$xend - [rule cnt.act_enclosure] - $cut / 2.0}]
    set stripe [expr {([rule via.size] + 2 * 0.015) / 2.0}]
    set inset [expr {[rule cnt.act_enclosure] + [rule m1.endcap]}]
    foreach x $regions {
        rect $contact [expr {$x - $cut / 2.0}] [expr {$y0 + $inset}] [expr {$x + $cut / 2.0}] [expr {$ytop - $inset}]
        rect metal1 [expr {$x - $stripe}] [expr {$y0 + [rule cnt.act_enclosure]}] [expr {$x + $stripe}] [expr {$ytop - [rule cnt.act_enclosure]}]
    }

    return [dict create gatex $gatex regions $regions stripe $stripe \
        box [list $x0 $y0 $xend $ytop] l $l]
}

# Extend one gate of a row past the diffusion to a poly contact, on the top
# (side 1) or bottom (side -1). Returns the contact's Metal1 pad {x1 y1 x2 y2},
# 0.26 um wide so that a via can land on it.
proc rivec::gatecontact {row index side} {
    set l [dict get $row l]
    lassign [dict get $row box] - y0 - ytop
    set x [lindex [dict get $row gatex] $index]
    set cut [rule cnt.size]
    set centre [expr {$x + $l / 2.0}]
    set padhalf [expr {max($l / 2.0, $cut / 2.0 + [rule cnt.gat_enclosure])}]
    set near [rule cnt.gat_to_act]
    set far [expr {$near + $cut + [rule cnt.gat_enclosure]}]
    if {$side > 0} {
        set edge $ytop
    } else {
        set edge $y0
    }
    set ynear [expr {$edge + $side * $near}]
    set yfar [expr {$edge + $side * $far}]
    set ycut [expr {$ynear + $side * $cut}]

    # poly finger out to the pad, then the pad and its contact
    rect poly $x $edge [expr {$x + $l}] [expr {$edge + $side * [rule gat.to_act]}]
    rect poly [expr {$centre - $padhalf}] [expr {$edge + $side * [rule gat.to_act]}] [expr {$centre + $padhalf}] $yfar
    rect pc [expr {$centre - $cut / 2.0}] $ynear [expr {$centre + $cut / 2.0}] $ycut

    # far end of the gate gets its endcap only
    if {$side > 0} {
        rect poly $x [expr {$y0 - [rule gat.endcap]}] [expr {$x + $l}] $y0
    } else {
        rect poly $x $ytop [expr {$x + $l}] [expr {$ytop + [rule gat.endcap]}]
    }

    # the pad stays 0.19 um from the region stripes, which end 0.07 um inside
    # the diffusion, so it overlaps the contact by only 0.02 um on that side
    set half 0.13
    if {$side > 0} {
        set pad [list [expr {$centre - $half}] [expr {$ynear - 0.02}] [expr {$centre + $half}] [expr {$ycut + 0.05}]]
    } else {
        set pad [list [expr {$centre - $half}] [expr {$ycut - 0.05}] [expr {$centre + $half}] [expr {$ynear + 0.02}]]
    }
    rect metal1 {*}$pad
    return $pad
}

# Size COUNT equal Metal2 tracks over a diffusion of finger width W. A track wider
# than mn.wide_width needs the wide-line space of Mn.e; tracks are rounded down to
# 10 nm so that every via centre is on the grid. Returns a dict with inset (from
# the diffusion edge to the first track), width and space.
proc rivec::tracks {w count} {
    set inset [expr {[rule cnt.act_enclosure] + [rule m1.endcap]}]
    set space [rule mn.space]
    set width [expr {($w - 2 * $inset - ($count - 1) * $space) / $count}]
    if {$width > [rule mn.wide_width]} {
        set space [rule mn.wide_space]
        set width [expr {($w - 2 * $inset - ($count - 1) * $space) / $count}]
    }
    if {$width < [rule mn.width] - 1e-9} {
        error "rivec::tracks: w $w is too narrow for $count Metal2 tracks"
    }
    set width [expr {floor($width / 0.01 + 1e-6) * 0.01}]
    return [dict create inset $inset width $width space $space]
}

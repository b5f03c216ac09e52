# Common-centroid matched pair

namespace eval rivec {}

# Draw a matched pair in ABBA order with a dummy gate at each end.
# Options: -w finger width, -l length, -fingers per device, -count ABBA groups,
# -type n or p, -x -y lower left of the diffusion. Returns a dict of terminals,
# each a list {layer x1 y1 x2 y2}, plus the drawn bounding box. A p-type pair is
# drawn without its n-well, which the n guard ring around it provides.
proc rivec::pair {args} {
    array set option {-w 1.5 -l 0.13 -fingers 4 -count 1 -type n -x 0 -y 0}
    array set option $args
    set w $option(-w)
    set l $option(-l)
    set x0 $option(-x)
    set y0 $option(-y)
    set count $option(-count)

    # check the arguments
    if {![string is integer -strict $count] || $count < 1} {
        error "rivec::pair: count must be a positive integer"
    }
    set slots [expr {2 * $count}]
    if {$option(-fingers) < 2 * $slots || $option(-fingers) % $slots != 0 || ($option(-fingers) / $slots) % 2 != 0} {
        error "rivec::pair: fingers ($option(-fingers)) must be an even multiple of 2 x count"
    }
    set cut [rule cnt.size]
    if {[catch {tracks $w 3} fit]} {
        error [string map {rivec::tracks rivec::pair} $fit]
    }
    set inset [dict get $fit inset]
    set trackwidth [dict get $fit width]
    set trackspace [dict get $fit space]
    if {$option(-type) ni {n p}} {
        error "rivec::pair: type must be n or p"
    }

    # list gate owners: dummy, A B B A per group, dummy
    set perslot [expr {$option(-fingers) / $slots}]
    set owners dummy
    for {set group 0} {$group < $count} {incr group} {
        foreach device {a b b a} {
            lappend owners {*}[lrepeat $perslot $device]
        }
    }
    lappend owners dummy
    set gates [llength $owners]

    # draw the row, then take the A gates up and the B gates down to poly contacts
    if {[catch {row -w $w -l $l -gates $gates -type $option(-type) -x $x0 -y $y0} row]} {
        error [string map {rivec::row rivec::pair} $row]
    }
    set gatex [dict get $row gatex]
    set regions [dict get $row regions]
    set stripe [dict get $row stripe]
    lassign [dict get $row box] - - xend ytop
    set padhigh [expr {[rule cnt.gat_to_act] + $cut + [rule cnt.gat_enclosure]}]
    set padhalf [expr {$cut / 2.0 + [rule cnt.gat_enclosure]}]
    set contacts {a {} b {} dummy {}}
    for {set i 0} {$i < $gates} {incr i} {
        set owner [lindex $owners $i]
        gatecontact $row $i [expr {$owner eq "a" ? 1 : -1}]
        dict lappend contacts $owner [expr {[lindex $gatex $i] + $l / 2.0}]
    }

    # place the Metal2 tracks over the diffusion: drain B, source, drain A
    set tracks {}
    set ybase [expr {$y0 + $inset}]
    foreach net {db s da} {
        dict set tracks $net [list $ybase [expr {$ybase + $trackwidth}]]
        set ybase [expr {$ybase + $trackwidth + $trackspace}]
    }

    # drop a via from each region onto its track
    for {set i 0} {$i <= $gates} {incr i} {
        if {$i == 0 || $i == $gates || $i % 2 == 1} {
            set net s
        } else {
            set net d[lindex $owners $i]
        }
        lassign [dict get $tracks $net] t1 t2
        cut via1 [lindex $regions $i] [expr {($t1 + $t2) / 2.0}]
    }
    set overhang [expr {[rule via.size] / 2.0 + [rule via.endcap]}]
    set xs1 [expr {[lindex $regions 0] - $overhang}]
    set xs2 [expr {[lindex $regions end] + $overhang}]
    set result [dict create]
    foreach net {db s da} {
        lassign [dict get $tracks $net] t1 t2
        rect metal2 $xs1 $t1 $xs2 $t2
        dict set result $net [term metal2 $xs1 $t1 $xs2 $t2]
    }

    # strap the A gates on top and the B gates below in Metal1; a strap is
    # 0.22 um tall so that a via can land on it with its side enclosure
    set strap1 [expr {[rule cnt.gat_to_act] - 0.02}]
    set strap2 [expr {$strap1 + 0.22}]
    set ax [dict get $contacts a]
    set bx [dict get $contacts b]
    set y1 [expr {$ytop + $strap1}]
    set y2 [expr {$ytop + $strap2}]
    rect metal1 [expr {[lindex $ax 0] - $padhalf}] $y1 [expr {[lindex $ax end] + $padhalf}] $y2
    dict set result a [term metal1 [expr {[lindex $ax 0] - $padhalf}] $y1 [expr {[lindex $ax end] + $padhalf}] $y2]
    set y1 [expr {$y0 - $strap2}]
    set y2 [expr {$y0 - $strap1}]
    rect metal1 [expr {[lindex $bx 0] - $padhalf}] $y1 [expr {[lindex $bx end] + $padhalf}] $y2
    dict set result b [term metal1 [expr {[lindex $bx 0] - $padhalf}] $y1 [expr {[lindex $bx end] + $padhalf}] $y2]

    # tie each dummy gate to the end region beside it
    foreach centre [dict get $contacts dummy] x [list [lindex $regions 0] [lindex $regions end]] {
        rect metal1 [expr {min($x - $stripe, $centre - $padhalf)}] $y1 [expr {max($x + $stripe, $centre + $padhalf)}] $y2
        rect metal1 [expr {$x - $stripe}] $y1 [expr {$x + $stripe}] [expr {$y0 + $inset}]
    }

    dict set result bbox [lrange [term none $x0 [expr {$y0 - $padhigh}] $xend [expr {$ytop + $padhigh}]] 1 end]
    dict set result gates $gates
    return $result
}

# Interdigitated current mirror

namespace eval rivec {}

# Draw a row of matched devices in one-dimensional common centroid: every device
# has one slot in the first half of the row and one in the mirrored second half,
# so all centroids meet in the middle. A slot holds -slot fingers (even) around
# its own drains, and slots share their sources. A dummy gate at each end is tied
# to the sources.
# Options: -devices names in placement order, -gates the gate net of each device,
# -diode a device whose drain is tied to its gate track at the left end, -w finger
# width, -l length, -slot fingers, -type n or p, -x -y lower left of the diffusion. Returns a dict: drain.NAME (Metal2 track over the diffusion),
# gate.NET (Metal2 track above the row), source (Metal1 bus below the row), bbox.
proc rivec::mirror {args} {
    array set option {-devices {} -gates {} -diode {} -w 5 -l 1 -slot 2 -type n -x 0 -y 0}
    array set option $args
    set devices $option(-devices)
    set slot $option(-slot)
    set w $option(-w)
    set x0 $option(-x)
    set y0 $option(-y)

    # check the arguments
    if {[llength $devices] < 2} {
        error "rivec::mirror: needs at least two devices"
    }
    if {[llength $option(-gates)] != [llength $devices]} {
        error "rivec::mirror: one gate net is needed for each device"
    }
    if {[llength [lsort -unique $devices]] != [llength $devices]} {
        error "rivec::mirror: device names must differ"
    }
    if {![string is integer -strict $slot] || $slot < 2 || $slot % 2 != 0} {
        error "rivec::mirror: slot must be an even number of fingers"
    }
    if {$option(-diode) ne "" && $option(-diode) ni $devices} {
        error "rivec::mirror: diode $option(-diode) is not one of the devices"
    }

    # size the drain tracks over the diffusion, with the wide-line space of Mn.e
    # where a track is wide
    set count [llength $devices]
    if {[catch {tracks $w $count} fit]} {
        error [string map {rivec::tracks rivec::mirror} $fit]
    }
    set inset [dict get $fit inset]
    set trackwidth [dict get $fit width]
    set space [dict get $fit space]

    # list gate owners: dummy, first half, mirrored second half, dummy
    set order [concat $devices [lreverse $devices]]
    set owners dummy
    foreach device $order {
        lappend owners {*}[lrepeat $slot $device]
    }
    lappend owners dummy
    set row [row -w $w -l $option(-l) -gates [llength $owners] -type $option(-type) -x $x0 -y $y0]
    set regions [dict get $row regions]
    set stripe [dict get $row stripe]
    lassign [dict get $row box] - - xend ytop

    # tracks from the bottom, in device order
    set result [dict create]
    set tracks [dict create]
    set ybase [expr {$y0 + $inset}]
    foreach device $devices {
        dict set tracks $device [list $ybase [expr {$ybase + $trackwidth}]]
        set ybase [expr {$ybase + $trackwidth + $space}]
    }

    # sources at slot boundaries, drains inside the slots
    set busgap 0.5
    set buswidth 1.0
    set bustop [expr {$y0 - $busgap}]
    set busbottom [expr {$bustop - $buswidth}]
    for {set i 0} {$i < [llength $regions]} {incr i} {
        set x [lindex $regions $i]
        set fingers [expr {$i - 1}]
        if {$i <= 1 || $i >= [llength $regions] - 2 || $fingers % $slot == 0 || $fingers % 2 == 0} {
            rect metal1 [expr {$x - $stripe}] $busbottom [expr {$x + $stripe}] [expr {$y0 + [rule cnt.act_enclosure]}]
        } else {
            set device [lindex $owners $i]
            lassign [dict get $tracks $device] t1 t2
            cut via1 $x [expr {($t1 + $t2) / 2.0}]
        }
    }
    rect metal1 [expr {[lindex $regions 0] - $stripe}] $busbottom [expr {[lindex $regions end] + $stripe}] $bustop
    dict set result source [term metal1 [expr {[lindex $regions 0] - $stripe}] $busbottom [expr {[lindex $regions end] + $stripe}] $bustop]

    # drain tracks
    set overhang [expr {[rule via.size] / 2.0 + [rule via.endcap]}]
    set xs1 [expr {[lindex $regions 1] - $overhang}]
    set xs2 [expr {[lindex $regions end-1] + $overhang}]
    foreach device $devices {
        lassign [dict get $tracks $device] t1 t2
        rect metal2 $xs1 $t1 $xs2 $t2
        dict set result drain.$device [term metal2 $xs1 $t1 $xs2 $t2]
    }

    # gate tracks above the row, one for each net
    set nets [lsort -unique $option(-gates)]
    set gatewidth 0.3
    set gatespace 0.25
    set ygate [expr {$ytop + [rule cnt.gat_to_act] + [rule cnt.size] + 0.35}]
    set gatetracks [dict create]
    foreach net $nets {
        dict set gatetracks $net [list $ygate [expr {$ygate + $gatewidth}]]
        set ygate [expr {$ygate + $gatewidth + $gatespace}]
    }
    set gatex [dict get $row gatex]
    set l $option(-l)
    foreach net $nets {
        lassign [dict get $gatetracks $net] g1 g2
        set gx1 [expr {[lindex $gatex 1] + $l / 2.0 - $overhang}]
        set gx2 [expr {[lindex $gatex end-1] + $l / 2.0 + $overhang}]
        rect metal2 $gx1 $g1 $gx2 $g2
        dict set result gate.$net [term metal2 $gx1 $g1 $gx2 $g2]
    }

    # contact each gate and climb to its net's track
    for {set i 0} {$i < [llength $owners]} {incr i} {
        set owner [lindex $owners $i]
        lassign [gatecontact $row $i 1] px1 py1 px2 py2
        if {$owner eq "dummy"} {
            continue
        }
        set net [lindex $option(-gates) [lsearch -exact $devices $owner]]
        lassign [dict get $gatetracks $net] g1 g2
        set centre [expr {($px1 + $px2) / 2.0}]
        rect metal1 $px1 $py1 $px2 [expr {$g2 + 0.02}]
        cut via1 $centre [expr {($g1 + $g2) / 2.0}]
    }

    # tie each dummy gate to the end region beside it
    foreach i [list 0 [expr {[llength $owners] - 1}]] x [list [lindex $regions 0] [lindex $regions end]] {
        set centre [expr {[lindex $gatex $i] + $l / 2.0}]
        set py1 [expr {$ytop + [rule cnt.gat_to_act] - 0.02}]
        set py2 [expr {$py1 + 0.23}]
        rect metal1 [expr {min($x - $stripe, $centre - 0.13)}] $py1 [expr {max($x + $stripe, $centre + 0.13)}] $py2
        rect metal1 [expr {$x - $stripe}] [expr {$ytop - [rule cnt.act_enclosure]}] [expr {$x + $stripe}] $py2
    }

    # tie the diode's drain track to its gate track left of the row
    set left $x0
    if {$option(-diode) ne ""} {
        set net [lindex $option(-gates) [lsearch -exact $devices $option(-diode)]]
        lassign [dict get $result drain.$option(-diode)] - rx1 ry1 - ry2
        lassign [dict get $result gate.$net] - bx1 by1 - by2
        set tie [expr {$rx1 - 1.2}]
        set left [expr {$tie - 0.2}]
        rect metal2 $left $ry1 $rx1 $ry2
        rect metal2 $left $by1 $bx1 $by2
        cut via2 $tie [expr {($ry1 + $ry2) / 2.0}]
        cut via2 $tie [expr {($by1 + $by2) / 2.0}]
        rect metal3 $left [expr {($ry1 + $ry2) / 2.0 - 0.2}] [expr {$tie + 0.2}] [expr {($by1 + $by2) / 2.0 + 0.2}]
    }

    dict set result bbox [list $left $busbottom $xend [lindex [dict get $gatetracks [lindex $nets end]] 1]]
    dict set result gates [llength $owners]
    return $result
}

# Widen a mirror's source bus down to the bottom of the box {x1 y1 x2 y2}, from
# its left edge to the bus's right end, in Metal1 and Metal2. A bus fed from one
# end leaves the far slots' sources millivolts above the near ones.
proc rivec::mirror_bus {mirror box} {
    lassign $box x1 y1
    lassign [dict get $mirror source] - - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# OTA tail mirrors and steering switches

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require rivec

set cell ota_tails
set gds [lindex $argv end]
rivec::begin $cell

# mirror: W = 20 um as two slots of two 5 um fingers, L = 1.5 um
set devices {tail1 trims tail6 tail2 ref tail3 tail7 trimc tail4 tail5}
set gates {}
foreach device $devices {
    switch $device {
        trims { lappend gates steer_s }
        trimc { lappend gates steer_c }
        default { lappend gates bias }
    }
}
set mirror [rivec::mirror -devices $devices -gates $gates -w 5 -l 1.5 -slot 2 -diode ref -x 0 -y 0]
lassign [dict get $mirror bbox] mx1 my1 mx2 my2

# switch islands: each entry lists its regions and gates from left to right;
# a region named n* is the tail's drain and lands on that tail's track
set islands {
    {{tail1 n:tail1} {en}}
    {{tail2 n:tail2} {en}}
    {{tail3 n:tail3} {en}}
    {{tail4 n:tail4} {en}}
    {{tail5 n:tail5} {en}}
    {{tail6 n:tail6 cross6} {large small}}
    {{tail7 n:tail7 cross7} {large small}}
    {{n:trims tail8 n:trimc cross8} {en large small}}
}
set switchwidth 10.0
set ybottom -2.5
set ytop [expr {$ybottom + $switchwidth}]
set x [expr {$mx2 + 2.5}]
set outputs [dict create]
set pads {}
foreach island $islands {
    lassign $island regionnets gatenets
    set row [rivec::row -w $switchwidth -l 0.13 -gates [llength $gatenets] -x $x -y $ybottom]
    foreach region [dict get $row regions] net $regionnets {
        if {[string match n:* $net]} {

            # carry the tail's drain track over to this region
            set device [string range $net 2 end]
            lassign [dict get $mirror drain.$device] - tx1 ty1 tx2 ty2
            rivec::rect metal2 $tx2 $ty1 [expr {$region + 0.15}] $ty2
            rivec::cut via1 $region [expr {($ty1 + $ty2) / 2.0}]
        } else {
            dict lappend outputs $net $region
        }
    }
    for {set i 0} {$i < [llength $gatenets]} {incr i} {
        lappend pads [lindex $gatenets $i] [rivec::gatecontact $row $i -1]
    }
    lassign [dict get $row box] - - x -
    set x [expr {$x + 1.2}]
}
set xright [expr {$x - 1.2}]

# gate buses below the islands
set bus [dict create]
set ybus [expr {$ybottom - 1.0}]
foreach net {en large small} {
    dict set bus $net [list [expr {$ybus - 0.3}] $ybus]
    rivec::rect metal2 [expr {$mx2 + 2.0}] [expr {$ybus - 0.3}] [expr {$xright + 2.0}] $ybus
    set ybus [expr {$ybus - 0.55}]
}
foreach {net pad} $pads {
    lassign $pad px1 py1 px2 py2
    lassign [dict get $bus $net] b1 b2
    rivec::rect metal1 $px1 [expr {$b1 - 0.02}] $px2 $py2
    rivec::cut via1 [expr {($px1 + $px2) / 2.0}] [expr {($b1 + $b2) / 2.0}]
}

# p+ ring around the mirror and the switches
set ringbox [list [expr {$mx1 - 1.0}] [expr {$ybus - 0.5}] [expr {$xright + 3.0}] [expr {max($my2, $ytop) + 1.0}]]
set ring [rivec::guardring -type p -width 0.36 -box $ringbox]
lassign [dict get $ring outer] - - - oy2
lassign $ringbox - iy1

# widen the source bus down to the ring
rivec::mirror_bus $mirror $ringbox
lassign [dict get $mirror source] - sx1 sy1 sx2 sy2

# outputs: via stack above the tracks, then Metal3 out over the ring
set ystack [expr {$ytop - 0.8}]
set ypin [expr {$oy2 + 1.0}]
foreach net [dict keys $outputs] {
    set xs [dict get $outputs $net]
    foreach xo $xs {
        rivec::cut via1 $xo $ystack
        rivec::rect metal2 [expr {$xo - 0.2}] [expr {$ystack - 0.2}] [expr {$xo + 0.2}] [expr {$ystack + 0.2}]
        rivec::cut via2 $xo $ystack
        rivec::rect metal3 [expr {$xo - 0.2}] [expr {$ystack - 0.2}] [expr {$xo + 0.2}] $ypin
    }
    set xo [lindex $xs 0]
    rivec::pin $net metal3 [expr {$xo - 0.2}] [expr {$ypin - 0.5}] [expr {$xo + 0.2}] $ypin
}

# pins of the gate lines at the left and of the controls at the right
foreach net {bias steer_s steer_c} {
    lassign [dict get $mirror gate.$net] - gx1 gy1 gx2 gy2
    rivec::pin $net metal2 $gx1 $gy1 [expr {$gx1 + 0.5}] $gy2
}
foreach net {en large small} {
    lassign [dict get $bus $net] b1 b2
    rivec::pin $net metal2 [expr {$xright + 1.5}] $b1 [expr {$xright + 2.0}] $b2
}
rivec::pin vss metal2 [expr {($sx1 + $sx2) / 2.0 - 1.0}] $iy1 [expr {($sx1 + $sx2) / 2.0 + 1.0}] $sy2

rivec::finish $cell $gds
quit -noprompt

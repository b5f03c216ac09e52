# OTA input array

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require rivec

set cell ota_array
set gds [lindex $argv end]
rivec::begin $cell

# pair size: 100 uA a device at gm/Id of about 10 at tt_27
set width 1.5
set length 0.13
set fingers 4

# rows from the bottom, in mirrored pairs about the centre. Units 1 to 3 carry a
# crossed pair that is never driven, so the gate-drain feedthrough of the
# straight and crossed pairs cancels in every state.
set rows {
    tail1 straight  cross4 crossed  tail4 straight  cross1 crossed
    tail6 straight  cross6 crossed  cross3 crossed  tail8 straight
    tail3 straight  cross8 crossed  cross7 crossed  tail7 straight
    cross2 crossed  tail5 straight  cross5 crossed  tail2 straight
}
set pitch [expr {$width + 1.0}]

# draw the pairs
set terminals {}
set y 0.0
foreach {tail kind} $rows {
    set pair [rivec::pair -w $width -l $length -fingers $fingers -count 1 -x 0 -y $y]
    lappend terminals [list $tail $kind $pair]
    set y [expr {$y + $pitch}]
}
lassign [dict get $pair bbox] x1 - x2 -
set top [expr {$y - $pitch + $width}]

# bus positions: gates at the sides, drains over the middle of the rows
set left [expr {$x1 - 1.0}]
set right [expr {$x2 + 1.0}]
set middle [expr {($x1 + $x2) / 2.0}]
set outn [expr {$middle - 0.55}]
set outp [expr {$middle + 0.55}]
set bus 0.25
set ybottom [expr {-2.2}]
set ytop [expr {$top + 2.2}]
foreach x [list $left $right $outn $outp] {
    rivec::rect metal3 [expr {$x - $bus}] $ybottom [expr {$x + $bus}] $ytop
}

# route each row: gate straps to the side buses, drain tracks up to the outputs
set ringright [expr {$right + 1.2}]
foreach row $terminals {
    lassign $row tail kind pair
    lassign [dict get $pair a] - ax1 ay1 ax2 ay2
    lassign [dict get $pair b] - bx1 by1 bx2 by2
    set ya [expr {($ay1 + $ay2) / 2.0}]
    set yb [expr {($by1 + $by2) / 2.0}]
    set via [expr {$ax1 + 0.15}]
    rivec::cut via1 $via $ya
    rivec::rect metal2 [expr {$left - 0.2}] $ay1 [expr {$via + 0.15}] $ay2
    rivec::cut via2 $left $ya
    set via [expr {$bx2 - 0.15}]
    rivec::cut via1 $via $yb
    rivec::rect metal2 [expr {$via - 0.15}] $by1 [expr {$right + 0.2}] $by2
    rivec::cut via2 $right $yb

    # straight rows send drain A to outn, crossed rows to outp
    lassign [dict get $pair da] - - da1 - da2
    lassign [dict get $pair db] - - db1 - db2
    if {$kind eq "straight"} {
        set xa $outn
        set xb $outp
    } else {
        set xa $outp
        set xb $outn
    }
    rivec::cut via2 $xa [expr {($da1 + $da2) / 2.0}]
    rivec::cut via2 $xb [expr {($db1 + $db2) / 2.0}]

    # carry the tail track out past the ring
    lassign [dict get $pair s] - sx1 sy1 sx2 sy2
    rivec::rect metal2 $sx2 $sy1 [expr {$ringright + 1.0}] $sy2
    rivec::pin $tail metal2 [expr {$ringright + 0.5}] $sy1 [expr {$ringright + 1.0}] $sy2
}

# p+ ring around the array
set ring [rivec::guardring -type p -width 0.36 \
    -box [list [expr {$left - 0.8}] [expr {-1.3}] [expr {$right + 0.8}] [expr {$top + 1.3}]]]
lassign [dict get $ring outer] rx1 ry1 rx2 ry2
rivec::pin vss metal1 $rx1 $ry1 $rx2 [expr {$ry1 + 0.36}]

# ports on the buses
foreach {name x} [list inp $left inn $right outn $outn outp $outp] {
    rivec::pin $name metal3 [expr {$x - $bus}] [expr {$ytop - 0.5}] [expr {$x + $bus}] $ytop
}

rivec::finish $cell $gds
quit -noprompt

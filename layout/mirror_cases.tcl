# Mirror cases of the primitive library

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require rivec

set gds [lindex $argv end]
set cell [file rootname [file tail $gds]]
rivec::begin $cell

# sizes of each case: outputs, finger width, length, fingers in a slot
set cases {
    mirror_small  {outputs 2 w 1.5 l 0.5 slot 2}
    mirror_medium {outputs 4 w 3.0 l 1.0 slot 2}
    mirror_large  {outputs 9 w 5.0 l 1.5 slot 4}
}
if {![dict exists $cases $cell]} {
    error "mirror_cases: no case named $cell"
}
set size [dict get $cases $cell]

# reference in the middle of the outputs
set devices {}
for {set i 1} {$i <= [dict get $size outputs]} {incr i} {
    lappend devices out$i
}
set devices [linsert $devices [expr {[llength $devices] / 2}] ref]
set mirror [rivec::mirror -devices $devices -gates [lrepeat [llength $devices] bias] \
    -w [dict get $size w] -l [dict get $size l] -slot [dict get $size slot] -diode ref -x 0 -y 0]
lassign [dict get $mirror bbox] mx1 my1 mx2 my2

# p+ ring, with the source bus widened down to it
set ringbox [list [expr {$mx1 - 1.0}] [expr {$my1 - 0.5}] [expr {$mx2 + 2.5}] [expr {$my2 + 1.0}]]
rivec::guardring -type p -width 0.36 -box $ringbox
lassign $ringbox - iy1
rivec::mirror_bus $mirror $ringbox
lassign [dict get $mirror source] - sx1 sy1 sx2 sy2

# pins: outputs at the right end of their tracks, the gate line at the left
foreach device $devices {
    if {$device eq "ref"} {
        continue
    }
    lassign [dict get $mirror drain.$device] - tx1 ty1 tx2 ty2
    rivec::rect metal2 $tx2 $ty1 [expr {$mx2 + 1.5}] $ty2
    rivec::pin $device metal2 [expr {$mx2 + 1.0}] $ty1 [expr {$mx2 + 1.5}] $ty2
}
lassign [dict get $mirror gate.bias] - bx1 by1 bx2 by2
rivec::pin ref metal2 $bx1 $by1 [expr {$bx1 + 0.5}] $by2
rivec::pin vss metal2 [expr {($sx1 + $sx2) / 2.0 - 0.5}] $iy1 [expr {($sx1 + $sx2) / 2.0 + 0.5}] $sy2

rivec::finish $cell $gds
quit -noprompt

# RIVEC drawing helpers

namespace eval rivec {}

# Round to the manufacturing grid
proc rivec::snap {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}

# Paint one rectangle, in um
proc rivec::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Terminal record {layer x1 y1 x2 y2} on the grid
proc rivec::term {layer x1 y1 x2 y2} {
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# Paint a via cut of the given type centred on a point
proc rivec::cut {layer x y} {
    set half [expr {[rule via.drawn] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a port on metal and make it a port of the cell
proc rivec::pin {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# Start a cell; no .mag is kept, so the layout starts empty
proc rivec::begin {cell} {
    load $cell -silent
    box values 0 0 0 0
}

# Check a finished cell with Magic's DRC, write the count beside the GDS and
# write the GDS. A violation does not stop the build, because the kit's deck in
# signoff is the sign-off DRC and a planted fault must reach it; the test suite
# fails on any count above zero.
proc rivec::finish {cell gds} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {![string is integer -strict $count]} {
        set count unknown
    }
    foreach {why boxes} [drc listall why] {
        puts "rivec: $cell: Magic DRC: $why at [lrange $boxes 0 2]"
    }
    file mkdir [file dirname $gds]
    set handle [open [file rootname $gds].drc w]
    puts $handle "$cell $count"
    close $handle
    gds write $gds
    puts "rivec: $cell: $count Magic DRC errors, wrote $gds"
}

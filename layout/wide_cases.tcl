# Wide-finger cases of the generators, for Magic DRC in make check

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require rivec

set gds [lindex $argv end]
set cell [file rootname [file tail $gds]]
rivec::begin $cell

# generator and sizes of each case; a Metal2 track wider than 0.39 um needs the
# 0.24 um space of Mn.e, which the kit's KLayout deck does not report
set cases {
    wide_pair_n_short  {kind pair type n w 2.0 l 0.13 fingers 4}
    wide_pair_n_long   {kind pair type n w 4.0 l 1.0 fingers 4}
    wide_pair_p_short  {kind pair type p w 2.0 l 0.13 fingers 4}
    wide_pair_p_long   {kind pair type p w 4.0 l 1.0 fingers 4}
    wide_mirror_n      {kind mirror type n w 3.0 l 0.5 slot 2}
    wide_mirror_p      {kind mirror type p w 3.0 l 0.5 slot 2}
}
if {![dict exists $cases $cell]} {
    error "wide_cases: no case named $cell"
}
set size [dict get $cases $cell]
set type [dict get $size type]

# draw the device
if {[dict get $size kind] eq "pair"} {
    set drawn [rivec::pair -w [dict get $size w] -l [dict get $size l] \
        -fingers [dict get $size fingers] -count 1 -type $type -x 0 -y 0]
} else {
    set drawn [rivec::mirror -devices {out1 ref out2} -gates {bias bias bias} \
        -w [dict get $size w] -l [dict get $size l] -slot [dict get $size slot] \
        -diode ref -type $type -x 0 -y 0]
}
lassign [dict get $drawn bbox] x1 y1 x2 y2

# ring of the opposite diffusion: p+ around nmos, n+ in its n-well around pmos
set ring [expr {$type eq "n" ? "p" : "n"}]
set space [expr {$type eq "n" ? 0.5 : 0.8}]
rivec::guardring -type $ring -width 0.36 \
    -box [list [expr {$x1 - $space}] [expr {$y1 - $space}] [expr {$x2 + $space}] [expr {$y2 + $space}]]

rivec::finish $cell $gds
quit -noprompt

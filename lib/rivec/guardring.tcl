# Guard ring

namespace eval rivec {}

# Draw a closed ring around the inner box {x1 y1 x2 y2}: p+ substrate ties for an
# nmos region, or n+ well ties in an n-well for a pmos region. Returns a dict with
# the ring's Metal1 outline and its inner and outer boxes.
proc rivec::guardring {args} {
    array set option {-type p -box {} -width 0.36}
    array set option $args
    lassign $option(-box) x1 y1 x2 y2
    set width $option(-width)
    set cut [rule cnt.size]
    if {$width < $cut + 2 * [rule cnt.act_enclosure] - 1e-9} {
        error "rivec::guardring: width $width cannot hold a contact"
    }
    switch $option(-type) {
        p { lassign {psd psc} diff contact }
        n { lassign {nsd nsc} diff contact }
        default { error "rivec::guardring: type must be p or n" }
    }

    # outer edge of the ring
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]

    # n-well under an n+ ring and everything inside it
    if {$option(-type) eq "n"} {
        set grow [rule nw.tie_enclosure]
        rect nwell [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }

    # four sides of diffusion, contacts and metal
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    set inset [expr {($width - $cut) / 2.0}]
    foreach side $sides {
        rect $diff {*}$side
        rect metal1 {*}$side
    }
    rect $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$y1 - $inset}]
    rect $contact [expr {$ox1 + $inset}] [expr {$y2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    rect $contact [expr {$ox1 + $inset}] [expr {$y1 - $inset}] [expr {$x1 - $inset}] [expr {$y2 + $inset}]
    rect $contact [expr {$x2 + $inset}] [expr {$y1 - $inset}] [expr {$ox2 - $inset}] [expr {$y2 + $inset}]

    return [dict create metal1 [list metal1 $ox1 $oy1 $ox2 $y1] \
        inner [list $x1 $y1 $x2 $y2] outer [list $ox1 $oy1 $ox2 $oy2]]
}

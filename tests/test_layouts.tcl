# Magic DRC counts of the built layouts

set makefile [open [file join $root Makefile]]
set text [read $makefile]
close $makefile
regexp -line {^CELLS := (.*)$} $text -> cells
regexp -line {^PRIMITIVES := (.*)$} $text -> primitives
regexp -line {^WIDE := (.*)$} $text -> wide
lappend cells {*}$primitives {*}$wide

foreach cell $cells {
    check magic_drc_$cell [list apply {{root cell} {
        set path [file join $root build gds $cell.drc]
        if {![file readable $path]} {
            error "no Magic DRC count at $path; run make layout first"
        }
        set handle [open $path]
        set line [string trim [read $handle]]
        close $handle
        if {![regexp {^(\S+) (\d+)$} $line -> name count] || $name ne $cell} {
            error "unreadable Magic DRC count '$line'"
        }
        if {$count > 0} {
            error "$count Magic DRC errors"
        }
    }} $root $cell]
}

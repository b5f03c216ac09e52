# Ring check cases

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set ringcases [file join $root tests cases ring]
set ringbuild [file join $root build tests ring]

# run the ring check and return its exit status and output
proc ring_check {table args} {
    global python root
    set script [file join $root check ring_check.py]
    if {[catch {exec $python $script $table {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "could not run $python $script: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc expect_ring_pass {table args} {
    lassign [ring_check $table {*}$args] status output
    if {$status != 0 || [lindex [split $output \n] end] ne "RING CHECK PASS"} {
        error "ring check did not pass (exit $status):\n$output"
    }
}

proc expect_ring_fail {reason table args} {
    lassign [ring_check $table {*}$args] status output
    if {$status == 0} {
        error "ring check exited 0:\n$output"
    }
    if {[lindex [split $output \n] end] ne "RING CHECK FAIL"} {
        error "last line is not RING CHECK FAIL:\n$output"
    }
    if {[string first $reason $output] < 0} {
        error "no '$reason' in:\n$output"
    }
}

# draw the case layouts
check ring_cases_drawn {
    file delete -force $ringbuild
    exec $python [file join $ringcases draw.py] $ringbuild
}

set table [file join $ringcases rings.txt]

check ring_clean {
    expect_ring_pass $table [file join $ringbuild clean.gds]
}

foreach {name reason} {
    diffusion_gap "diffusion_gap: p+ ring open, diffusion gap at (5.820, 3.000) um"
    metal1_gap    "metal1_gap: p+ ring Metal1 not closed, gap at (3.000, 5.820) um"
    bare_side     "bare_side: p+ ring has no contact within 1.0 um at (0.180, 3.000) um"
    outside       "outside: nmos gate outside every p+ ring at (9.000, 3.000) um"
    wrong_type    "wrong_type: nmos gate outside every p+ ring at (3.000, 3.000) um"
    few_gates     "few_gates: fewer gates than the table: 1 found, 2 listed"
    few_rings     "few_rings: fewer rings than the table: 1 found, 2 listed"
    more_gates    "more_gates: more gates than the table: 2 found, 1 listed"
    unlisted      "unlisted: top cell not in the table"
    garbled       "garbled.gds: cannot read the GDS"
    missing       "missing.gds: GDS missing"
} {
    check ring_$name [list expect_ring_fail $reason $table [file join $ringbuild $name.gds]]
}

check ring_garbled_table {
    expect_ring_fail "garbled.txt: line 3 does not parse: 'few_gates one 2'" \
        [file join $ringcases garbled.txt] [file join $ringbuild clean.gds]
}

check ring_ota_array {
    set gds [file join $root build gds ota_array.gds]
    if {![file readable $gds]} {
        error "$gds is not built; run make layout first"
    }
    expect_ring_pass [file join $root check rings.txt] $gds
}

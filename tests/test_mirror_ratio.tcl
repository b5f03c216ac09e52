# Mirror ratio measure cases

source [file join $root bench mirror_ratio.tcl]
set cases [file join $root tests cases mirror]

# the outputs of 1.002 and 0.995 times the reference, in both orders
check mirror_worst_last {
    expect_near worst [mirror_worst_error [file join $cases worst_last.txt]] -0.5 1e-9
}

check mirror_worst_first {
    expect_near worst [mirror_worst_error [file join $cases worst_first.txt]] -0.5 1e-9
}

check mirror_worst_positive {
    expect_near worst [mirror_worst_error [file join $cases worst_positive.txt]] 0.4 1e-9
}

check mirror_exact {
    expect_near worst [mirror_worst_error [file join $cases exact.txt]] 0.0 1e-12
}

foreach broken {garbled header_only short_line zero_reference no_outputs not_a_number} {
    check mirror_$broken [list expect_error [list mirror_worst_error [file join $cases $broken.txt]] mirror:*]
}

check mirror_missing {
    expect_error [list mirror_worst_error [file join $cases nothing_here.txt]] "mirror: cannot read*"
}

check mirror_script_fails {
    set folder [file join $root build tests mirror]
    file mkdir $folder
    foreach size {small medium large} {
        file copy -force [file join $cases worst_last.txt] [file join $folder mirror_$size.txt]
    }
    file copy -force [file join $cases garbled.txt] [file join $folder mirror_large.txt]
    if {![catch {exec tclsh [file join $root bench mirror_ratio.tcl] $folder}]} {
        error "the script exited 0 with a garbled large case"
    }
}

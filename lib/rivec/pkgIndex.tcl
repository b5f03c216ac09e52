package ifneeded rivec 0.1 [list apply {dir {
    foreach file {rules draw guardring pair} {
        source [file join $dir $file.tcl]
    }
    package provide rivec 0.1
}} $dir]

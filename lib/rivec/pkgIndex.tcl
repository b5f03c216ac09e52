package ifneeded rivec 0.1 [list apply {dir {
    foreach file {rules draw row guardring pair mirror} {
        source [file join $dir $file.tcl]
    }
    package provide rivec 0.1
}} $dir]

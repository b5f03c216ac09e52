# Plain-ngspice runs at a chosen crossing of the corner libraries

namespace eval plain {}

# The kit's ngspice folder
proc plain::kit {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $pdk ihp-sg13g2 libs.tech ngspice]
}

# Make an empty run folder with the kit's .spiceinit
proc plain::folder {folder} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join [kit] .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
}

# Write the library, temperature and supply lines of one crossing to a channel
proc plain::header {handle mos res cap temp} {
    set models [file join [kit] models]
    puts $handle ".lib [file join $models cornerMOSlv.lib] mos_$mos"
    puts $handle ".lib [file join $models cornerRES.lib] res_$res"
    puts $handle ".lib [file join $models cornerCAP.lib] cap_$cap"
    puts $handle ".temp $temp\n.param vdd=1.2"
}

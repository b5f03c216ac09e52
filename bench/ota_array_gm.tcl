# OTA array transconductance figures

source [file join [file dirname [file normalize [info script]]] phasor.tcl]

# Print the figures of one run folder; a missing or garbled file is an error
proc ota_array_figures {folder} {
    set large [phasor::read [file join $folder ota_array_large.txt]]
    set small [phasor::read [file join $folder ota_array_small.txt]]
    set gmlarge [phasor::magnitude $large]
    set gmsmall [phasor::magnitude $small]
    if {$gmlarge <= 0.0 || $gmsmall <= 0.0} {
        error "ota_array: a transconductance is zero"
    }
    return [list \
        gm_large_ms [expr {$gmlarge * 1e3}] \
        gm_small_ms [expr {$gmsmall * 1e3}] \
        gm_ratio [expr {$gmlarge / $gmsmall}] \
        gm_phase_deg [phasor::angle_between $small $large]]
}

if {[info script] eq $::argv0} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    }
    if {[catch {ota_array_figures $folder} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

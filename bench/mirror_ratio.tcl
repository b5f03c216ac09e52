# Mirror ratio figures

source [file join [file dirname [file normalize [info script]]] phasor.tcl]

# Signed error in percent of the output farthest from its reference, from a
# wrdata file of the sweep, the reference current and the output currents
proc mirror_worst_error {path} {
    if {![file readable $path]} {
        error "mirror: cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != 2} {
        error "mirror: $path holds [llength $lines] lines, expected a header and one point"
    }
    lassign $lines header values
    if {[llength $header] < 3 || [llength $values] != [llength $header]} {
        error "mirror: $path: expected a sweep, a reference and outputs, got [llength $values] values under [llength $header] names"
    }
    foreach value $values {
        if {![phasor::number $value]} {
            error "mirror: $path: '$value' is not a finite number"
        }
    }
    set reference [lindex $values 1]
    if {$reference <= 0.0} {
        error "mirror: $path: reference current $reference is not positive"
    }

    # keep the output with the largest error, either sign
    set worst 0.0
    foreach output [lrange $values 2 end] {
        set error [expr {100.0 * ($output / $reference - 1.0)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

if {[info script] eq $::argv0} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    }
    foreach size {small medium large} {
        if {[catch {mirror_worst_error [file join $folder mirror_$size.txt]} worst]} {
            puts stderr $worst
            exit 1
        }
        puts [format "ratio_error_%s_pct = %.6g" $size $worst]
    }
}

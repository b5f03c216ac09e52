# Phasor files from ngspice wrdata

namespace eval phasor {}

# Lines of a text file without leading and trailing blank lines; errors start with
# the caller's name
proc phasor::lines {who path} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set handle [open $path]
    set text [string trim [::read $handle]]
    close $handle
    return [split $text \n]
}

# Read one complex value from a wrdata file with vector names and a single scale:
# a header line, then one line of frequency, real and imaginary part.
proc phasor::read {path} {
    set lines [lines phasor $path]
    if {[llength $lines] != 2} {
        error "phasor: $path holds [llength $lines] lines, expected a header and one point"
    }
    set fields [lindex $lines 1]
    if {[llength $fields] != 3} {
        error "phasor: $path: expected frequency, real and imaginary, got '$fields'"
    }
    foreach value $fields {
        if {![number $value]} {
            error "phasor: $path: '$value' is not a finite number"
        }
    }
    return [lrange $fields 1 2]
}

# Decimal number as ngspice prints it; Tcl alone would also take nan, inf and hex
proc phasor::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs($text) < 1e300}]
}

# Magnitude of a phasor
proc phasor::magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

# Phase of a phasor in degrees
proc phasor::phase {value} {
    lassign $value re im
    return [expr {atan2($im, $re) * 45.0 / atan(1.0)}]
}

# Phase of a against b in degrees, wrapped to -180..180
proc phasor::angle_between {a b} {
    set difference [expr {[phase $a] - [phase $b]}]
    while {$difference > 180.0} { set difference [expr {$difference - 360.0}] }
    while {$difference <= -180.0} { set difference [expr {$difference + 360.0}] }
    return $difference
}

# Read a file of name and value lines, each of the given names exactly once and no
# other; errors start with the caller's name
proc phasor::named {who path names} {
    set lines [lines $who $path]
    set figures [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![number [lindex $fields 1]]} {
            error "$who: $path: cannot read '$line'"
        }
        lassign $fields name value
        if {$name ni $names || [dict exists $figures $name]} {
            error "$who: $path: unexpected or repeated '$name'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$who: $path: no $name"
        }
    }
    return $figures
}

# Main of a post script: figures of the run folder (signoff's, or the one argument)
# printed as name = value, or the error on stderr and exit 1
proc phasor::post {command} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    if {[catch {$command $folder} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

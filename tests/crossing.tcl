# Crossings of passives against transistors

# signoff's corners tie rppd and cap_cmim to the transistor corner, so the crossings
# of the plan are run here in plain ngspice and held to the bench's own rows

source [file join $root bench plain.tcl]

# Run one bench on the schematics with one choice of each corner library, and
# return its run folder
proc crossing_run {bench cells mos res cap temp} {
    global root
    set folder [file join $root build crossings ${bench}_${mos}_${res}_$temp]
    plain::folder $folder

    set deck [open [file join $folder deck.sp] w]
    puts $deck "Crossing of $bench: mos_$mos, res_$res, cap_$cap, $temp C"
    plain::header $deck $mos $res $cap $temp
    foreach cell $cells {
        set handle [open [file join $root netlist $cell.spice]]
        puts $deck [read $handle]
        close $handle
    }
    set handle [open [file join $root bench $bench.sp]]
    puts $deck [join [lrange [split [read $handle] \n] 1 end] \n]
    close $handle
    close $deck

    exec sh -c "cd [list $folder] && ngspice -b deck.sp > run.log 2>&1"
    return $folder
}

# Read the limits of a bench's rows that every corner holds from the configuration
# and the specification, as name, figure, min and max, and check that the count is
# the one expected
proc crossing_limits {bench count} {
    global root
    set blocks {}
    foreach file {modulator.toml modulator.limits.toml} {
        set handle [open [file join $root signoff $file]]
        lappend blocks {*}[lrange [split [string map {"\[\[spec\]\]" \x01} [read $handle]] \x01] 1 end]
        close $handle
    }
    set limits {}
    foreach block $blocks {
        if {![regexp -line "^figure = \"$bench\\.(\[a-z_\]+)\"" $block -> figure]
                || [regexp -line {^(at|corners|samples) = } $block]} {
            continue
        }
        if {![regexp -line {^name = "([a-z_]+)"} $block -> name]} {
            error "crossing_limits: a $bench row has no name"
        }
        foreach bound {min max} {
            set $bound {}
            regexp -line "^$bound = (\\S+)" $block -> $bound
        }
        lappend limits $name $figure $min $max
    }
    if {[llength $limits] != 4 * $count} {
        error "crossing_limits: expected $count $bench rows, read [expr {[llength $limits] / 4}]"
    }
    return $limits
}

# Read the figures that the deck printed itself, as ngspice writes them in run.log
proc crossing_printed {folder} {
    set figures [dict create]
    set handle [open [file join $folder run.log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^([a-z_0-9]+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# Hold a dict of figures to those rows
proc crossing_rows {figures limits} {
    set failures {}
    foreach {name figure min max} $limits {
        if {![dict exists $figures $figure]} {
            lappend failures "$name: no $figure"
            continue
        }
        set value [dict get $figures $figure]
        if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
            lappend failures "$name: $figure $value"
        }
    }
    if {[llength $failures]} {
        error [join $failures ", "]
    }
}

# One check for each of the four crossings of a bench: run it on the given cells and
# hold its figures, from the named procedure, to its count of rows
proc crossing_checks {bench cells figures count} {
    foreach crossing {{ss bcs bcs -40} {ss bcs bcs 125} {ff wcs wcs -40} {ff wcs wcs 125}} {
        lassign $crossing mos res cap temp
        set name ${bench}_crossing_${mos}_res_${res}_[string map {- m} $temp]
        check $name [list apply {{bench cells figures count mos res cap temp} {
            set folder [crossing_run $bench $cells $mos $res $cap $temp]
            crossing_rows [$figures $folder] [crossing_limits $bench $count]
        }} $bench $cells $figures $count $mos $res $cap $temp]
    }
}

# VGA OTA crossings of passives against transistors

# signoff's corners tie rppd and cap_cmim to the transistor corner, so these four
# crossings of the plan are run and held to the vga_ota rows here
source [file join $root bench vga_ota.tcl]

# Run bench/vga_ota.sp on the schematics with one choice of each corner library
proc vga_ota_crossing {mos res cap temp} {
    global root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
    set folder [file join $root build crossings ${mos}_${res}_$temp]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    set deck [open [file join $folder deck.sp] w]
    puts $deck "VGA OTA crossing: mos_$mos, res_$res, cap_$cap, $temp C"
    puts $deck ".lib [file join $models cornerMOSlv.lib] mos_$mos"
    puts $deck ".lib [file join $models cornerRES.lib] res_$res"
    puts $deck ".lib [file join $models cornerCAP.lib] cap_$cap"
    puts $deck ".temp $temp\n.param vdd=1.2"
    foreach cell {bias_reference ota_array ota_tails ota_load ota_steer tail_decoder vga_ota} {
        set handle [open [file join $root netlist $cell.spice]]
        puts $deck [read $handle]
        close $handle
    }
    set handle [open [file join $root bench vga_ota.sp]]
    puts $deck [join [lrange [split [read $handle] \n] 1 end] \n]
    close $handle
    close $deck

    set ::env(PDK) ihp-sg13g2
    exec sh -c "cd [list $folder] && ngspice -b deck.sp > run.log 2>&1"
    return [vga_ota::figures $folder]
}

# Limits of the vga_ota rows that every corner holds, read from the configuration
proc vga_ota_limits {} {
    global root
    set handle [open [file join $root signoff modulator.toml]]
    set text [read $handle]
    close $handle
    set limits {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "(vga_ota_[a-z_]+)"} $block -> name]
                || [regexp -line {^(at|corners) = } $block]} {
            continue
        }
        if {![regexp -line {^figure = "vga_ota\.([a-z_]+)"} $block -> figure]} {
            error "vga_ota_limits: row $name has no vga_ota figure"
        }
        foreach bound {min max} {
            set $bound {}
            regexp -line "^$bound = (\\S+)" $block -> $bound
        }
        lappend limits $name $figure $min $max
    }
    if {[llength $limits] != 20} {
        error "vga_ota_limits: expected five vga_ota rows, read [expr {[llength $limits] / 4}]"
    }
    return $limits
}

# Hold the figures to those rows
proc vga_ota_rows {figures} {
    set failures {}
    foreach {name figure min max} [vga_ota_limits] {
        set value [dict get $figures $figure]
        if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
            lappend failures "$name: $figure $value"
        }
    }
    if {[llength $failures]} {
        error [join $failures ", "]
    }
}

foreach crossing {{ss bcs bcs -40} {ss bcs bcs 125} {ff wcs wcs -40} {ff wcs wcs 125}} {
    lassign $crossing mos res cap temp
    set name vga_ota_crossing_${mos}_res_${res}_[string map {- m} $temp]
    check $name "vga_ota_rows \[vga_ota_crossing $mos $res $cap $temp\]"
}

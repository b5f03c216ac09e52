# VGA OTA trim and headroom figures

source [file join [file dirname [file normalize [info script]]] phasor.tcl]

namespace eval vga_ota {
    variable target 2.68
    variable codes 16
    variable operating {ota_ma out_p_v out_n_v load_margin_v pair_margin_v tail_margin_v ota_pd_ua}
}

# Read a file as lines of numbers, each line with the given count of fields
proc vga_ota::numbers {path fields} {
    if {![file readable $path]} {
        error "vga_ota: cannot read $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[llength $line] != $fields} {
            error "vga_ota: $path: expected $fields fields, got '$line'"
        }
        foreach value $line {
            if {![phasor::number $value]} {
                error "vga_ota: $path: '$value' is not a finite number"
            }
        }
        lappend rows $line
    }
    return $rows
}

# Operating-point figures: name and value per line, each name exactly once
proc vga_ota::operating_point {path} {
    variable operating
    set figures [phasor::named vga_ota $path $operating]
    set least [dict get $figures load_margin_v]
    foreach name {pair_margin_v tail_margin_v} {
        set least [expr {min($least, [dict get $figures $name])}]
    }
    dict set figures stack_margin_v $least
    return $figures
}

# Figures of the sixteen ladder levels: code, b2, the two replica branch currents,
# and the large and small transconductance as real and imaginary parts
proc vga_ota::levels {path} {
    variable target
    variable codes
    set rows [numbers $path 8]
    if {[llength $rows] != $codes} {
        error "vga_ota: $path holds [llength $rows] levels, expected $codes"
    }
    set ratios {}
    set levels {}
    set branch 1.0
    set phase 0.0
    set figures [dict create]
    set expected 0
    foreach row $rows {
        lassign $row code level straight crossed largere largeim smallre smallim
        if {$code != $expected} {
            error "vga_ota: $path: level $expected is missing or out of order"
        }
        incr expected
        set large [list $largere $largeim]
        set small [list $smallre $smallim]
        set gmlarge [phasor::magnitude $large]
        set gmsmall [phasor::magnitude $small]
        if {$gmlarge <= 0.0 || $gmsmall <= 0.0 || $straight <= 0.0 || $crossed <= 0.0} {
            error "vga_ota: $path: level $code has a zero transconductance or branch"
        }
        set ratio [expr {$gmlarge / $gmsmall}]
        lappend ratios $ratio
        lappend levels $level
        dict set figures [format ratio_%02d $code] $ratio
        set branch [expr {min($branch, min($straight, $crossed) / ($straight + $crossed))}]
        set angle [phasor::angle_between $small $large]
        if {abs($angle) > abs($phase)} {
            set phase $angle
        }
        lappend magnitudes [list $gmlarge $gmsmall]
    }

    # largest step between neighbours, in percent of the lesser ratio
    set step 0.0
    for {set code 1} {$code < $codes} {incr code} {
        set here [lindex $ratios $code]
        set before [lindex $ratios [expr {$code - 1}]]
        set step [expr {max($step, abs($here - $before) / min($here, $before) * 100.0)}]
    }

    # levels on each side of the target, and the slope across it
    set above 0
    set below 0
    foreach ratio $ratios {
        if {$ratio > $target} { incr above }
        if {$ratio < $target} { incr below }
    }
    set nearest 0
    for {set code 1} {$code < $codes} {incr code} {
        if {abs([lindex $ratios $code] - $target) < abs([lindex $ratios $nearest] - $target)} {
            set nearest $code
        }
    }
    for {set code 1} {$code < $codes} {incr code} {
        set here [lindex $ratios $code]
        set before [lindex $ratios [expr {$code - 1}]]
        if {($before - $target) * ($here - $target) <= 0.0 && $here != $before} {
            set millivolts [expr {([lindex $levels $code] - [lindex $levels [expr {$code - 1}]]) * 1e3}]
            if {$millivolts == 0.0} {
                error "vga_ota: $path: two levels at the same b2"
            }
            dict set figures slope_pct_per_mv [expr {($here - $before) / $target * 100.0 / $millivolts}]
            break
        }
    }
    if {![dict exists $figures slope_pct_per_mv]} {
        puts stderr "vga_ota: $target is outside the trim range, so no slope is printed"
    }

    lassign [lindex $magnitudes $nearest] gmlarge gmsmall
    dict set figures gm_large_ms [expr {$gmlarge * 1e3}]
    dict set figures gm_small_ms [expr {$gmsmall * 1e3}]
    dict set figures trim_code $nearest
    dict set figures phase_deg $phase
    dict set figures step_max_pct $step
    dict set figures spare_steps [expr {min($above, $below) - 1}]
    dict set figures branch_min_pct [expr {$branch * 100.0}]
    return $figures
}

# Every figure of one run folder
proc vga_ota::figures {folder} {
    set figures [levels [file join $folder vga_ota_levels.txt]]
    return [dict merge $figures [operating_point [file join $folder vga_ota_op.txt]]]
}

if {[info script] eq $::argv0} {
    phasor::post vga_ota::figures
}

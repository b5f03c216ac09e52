# VGA OTA measure cases

# Write one case folder: ratios, phases in degrees and straight fractions per level,
# and the operating-point lines
proc write_case {name ratios phases fractions operating} {
    file mkdir $name
    set handle [open [file join $name vga_ota_levels.txt] w]
    set code 0
    foreach ratio $ratios phase $phases fraction $fractions {
        set level [expr {0.1 + 0.02 * $code}]
        set large 0.008
        set small [expr {$large / $ratio}]
        set angle [expr {$phase * atan(1.0) / 45.0}]
        set straight [expr {200e-6 * $fraction}]
        set crossed [expr {200e-6 - $straight}]
        puts $handle [format "%d %.4f %.9g %.9g %.9g 0 %.12g %.12g" $code $level $straight \
            $crossed $large [expr {$small * cos($angle)}] [expr {$small * sin($angle)}]]
        incr code
    }
    close $handle
    set handle [open [file join $name vga_ota_op.txt] w]
    foreach {key value} $operating {
        puts $handle "$key $value"
    }
    close $handle
}

proc series {first step} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [expr {$first + $step * $code}]
    }
    return $values
}

proc with {values code value} {
    return [lreplace $values $code $code $value]
}

set flat [lrepeat 16 0.0]
set operating {ota_ma 2.0 out_p_v 0.72 out_n_v 0.71 load_margin_v 0.21 pair_margin_v 0.09
    tail_margin_v 0.15 ota_pd_ua 0.01}

# linear trim, worst phase negative and last, least branch first
write_case clean [series 2.815 -0.02] [with [with $flat 3 0.5] 12 -0.8] \
    [series 0.40 0.0025] $operating

# worst phase positive and first, least branch last
write_case phase_first [series 2.815 -0.02] [with [with $flat 2 0.9] 13 -0.3] \
    [series 0.5625 0.0025] $operating

# worst phase just past 1.2 deg
write_case phase_past [series 2.815 -0.02] [with [with $flat 5 -1.21] 9 1.1] \
    [series 0.40 0.0025] $operating

# one step of 1.11 % at the low-ratio end, then at the high-ratio end
write_case step_last [with [series 2.815 -0.02] 15 [expr {2.535 / 1.0111}]] $flat \
    [series 0.40 0.0025] $operating
write_case step_first [with [series 2.815 -0.02] 0 [expr {2.795 * 1.0111}]] $flat \
    [series 0.40 0.0025] $operating

# the target with one level beyond it on the high side, and none at all
write_case spare_zero [series 2.69 -0.02] $flat [series 0.40 0.0025] $operating
write_case spare_one [series 2.71 -0.02] $flat [series 0.40 0.0025] $operating
write_case outside [series 2.60 -0.01] $flat [series 0.40 0.0025] $operating

# least branch just under 30 %
write_case branch_low [series 2.815 -0.02] $flat [with [series 0.40 0.0025] 9 0.299] $operating

# each stack margin the least in turn
write_case load_least [series 2.815 -0.02] $flat [series 0.40 0.0025] \
    [dict replace $operating load_margin_v 0.049]
write_case tail_least [series 2.815 -0.02] $flat [series 0.40 0.0025] \
    [dict replace $operating tail_margin_v 0.049 load_margin_v 0.08]

# broken inputs
write_case missing_op [series 2.815 -0.02] $flat [series 0.40 0.0025] \
    [dict remove $operating tail_margin_v]
write_case repeated_op [series 2.815 -0.02] $flat [series 0.40 0.0025] \
    [concat $operating {ota_ma 2.1}]
write_case garbled_op [series 2.815 -0.02] $flat [series 0.40 0.0025] \
    [dict replace $operating pair_margin_v nan]
write_case zero_small [with [series 2.815 -0.02] 4 inf] $flat [series 0.40 0.0025] $operating

# damaged copies of the clean levels
proc damage {name lines} {
    file mkdir $name
    file copy -force [file join clean vga_ota_op.txt] $name
    set handle [open [file join $name vga_ota_levels.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

set handle [open [file join clean vga_ota_levels.txt]]
set lines [split [string trim [read $handle]] \n]
close $handle
damage truncated [lrange $lines 0 14]
damage out_of_order [concat [lrange $lines 0 4] [list [lindex $lines 6] [lindex $lines 5]] \
    [lrange $lines 7 end]]
damage garbled [lreplace $lines 8 8 "8 0.2600 8.2e-05 0.000118 0.008 0 0.0029x 0"]
damage short_line [lreplace $lines 8 8 "8 0.2600 8.2e-05 0.000118 0.008 0"]

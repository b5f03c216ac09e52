# RIVEC test suite

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set missed 0

# read the listed misses from the pending list
set misses {}
set handle [open [file join $root signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^miss:(\S+)} $line -> name]} {
        lappend misses $name
    }
}
close $handle

# run one case and keep the score; a listed miss that now passes is a failure
proc check {name script} {
    global passed failed missed misses
    set listed [expr {$name in $misses}]
    if {[catch {uplevel #0 $script} message]} {
        if {$listed} {
            puts "miss  $name: $message"
            incr missed
        } else {
            puts "FAIL  $name: $message"
            incr failed
        }
    } elseif {$listed} {
        puts "FAIL  $name: passes but is still listed as a miss"
        incr failed
    } else {
        puts "pass  $name"
        incr passed
    }
}

# assert helpers
proc expect_near {what value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# a bench script run on a broken folder must exit non-zero
proc expect_script_fails {script folder} {
    global root
    if {![catch {exec tclsh [file join $root bench $script] $folder}]} {
        error "$script exited 0 on [file tail $folder]"
    }
}

# a bench script run with no argument reads SIGNOFF_DIR and prints first the
# line given
proc expect_script_first_line {script folder first} {
    global root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root bench $script]} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status || [lindex [split $output \n] 0] ne $first} {
        error "the script printed '$output'"
    }
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "== [file tail $file]"
    source $file
}

puts "$missed listed misses, each a miss: row in signoff/pending"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

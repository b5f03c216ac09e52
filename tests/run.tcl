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

# Run each test file in its own tclsh, as many at once as there are cores, and add
# up their tallies; a file given on the command line runs here alone
proc run_parallel {files jobs} {
    global root passed failed missed
    set script [file join $root tests run.tcl]
    set running {}
    set outputs [dict create]
    set queue $files
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue file]
            set channel [open |[list tclsh $script $file 2>@1] r]
            lappend running [list $channel $file]
            dict set outputs $file ""
        }
        set still {}
        foreach pair $running {
            lassign $pair channel file
            if {[eof $channel]} {
                set status [catch {close $channel}]
                set text [dict get $outputs $file]
                puts -nonewline $text
                flush stdout
                if {![regexp {(\d+) listed misses} $text -> count]
                        || ![regexp {(\d+) passed, (\d+) failed} $text -> good bad]} {
                    puts "FAIL  [file tail $file]: the file ended without its tally"
                    incr failed
                    continue
                }
                incr missed $count
                incr passed $good
                incr failed $bad
                if {$status && $bad == 0} {
                    puts "FAIL  [file tail $file]: exited non-zero with no failed case"
                    incr failed
                }
            } else {
                lappend still $pair
            }
        }
        set running $still
        foreach pair $running {
            lassign $pair channel file
            fconfigure $channel -blocking 0
            dict append outputs $file [read $channel]
        }
        after 200
    }
}

if {[llength $argv] > 0} {
    foreach file $argv {
        puts "== [file tail $file]"
        source $file
    }
} else {
    set jobs [expr {[info exists ::env(CHECK_JOBS)] ? $::env(CHECK_JOBS) : [exec nproc]}]
    set files [lsort [glob -directory [file join $root tests] test_*.tcl]]
    puts "running [llength $files] test files, $jobs at once"
    run_parallel $files $jobs
}

puts "$missed listed misses, each a miss: row in signoff/pending"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

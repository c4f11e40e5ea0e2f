# EMEL measurement tests

set testsDir [file dirname [file normalize [info script]]]

# Read the known misses
set knownMisses {}
set missFile [file join $testsDir known_misses]
if {[file exists $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend knownMisses [lindex $line 0]
        }
    }
    close $channel
}

# Each file runs in its own interpreter, and the wrapped test command records
# the name of every test that fails so that it can be held against the misses.
set childSetup {
    package require tcltest 2.5
    tcltest::configure -verbose {pass body error skip} {*}$argv
    set tcltest::testSingleFile false
    set failedTests {}
    rename tcltest::test tcltest::PlainTest
    proc tcltest::test {name args} {
        set before $::tcltest::numTests(Failed)
        uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
        if {$::tcltest::numTests(Failed) > $before} {
            lappend ::failedTests $name
        }
    }
}

# Run every test file
set totals [dict create Passed 0 Failed 0 Skipped 0]
set failedTests {}
set brokenFiles {}
set testFiles [lsort [glob -nocomplain -directory $testsDir *.test]]
foreach file $testFiles {
    puts "==== [file tail $file]"
    flush stdout
    set child [interp create]
    $child eval [list set argv $argv]
    $child eval $childSetup
    if {[catch {$child eval [list source $file]} message]} {
        puts "==== [file tail $file] could not be sourced: $message"
        lappend brokenFiles [file tail $file]
    }
    foreach key [dict keys $totals] {
        dict incr totals $key [$child eval [list set ::tcltest::numTests($key)]]
    }
    lappend failedTests {*}[$child eval {set ::failedTests}]
    interp delete $child
}

# Hold failures against the known misses
set unexpected {}
foreach name $failedTests {
    if {$name in $knownMisses} {
        puts "known miss: $name"
    } else {
        puts "failed: $name"
        lappend unexpected $name
    }
}
if {![llength $testFiles]} {
    puts "no test files in $testsDir"
}
foreach file $brokenFiles {
    puts "broken test file: $file"
}

# Print the totals
set summary "[dict get $totals Passed] passed, [dict get $totals Failed] failed"
if {[dict get $totals Skipped]} {
    append summary ", [dict get $totals Skipped] skipped"
}
puts $summary

if {[llength $unexpected] || [llength $brokenFiles] || ![dict get $totals Passed]} {
    exit 1
}
exit 0

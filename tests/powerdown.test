# Power-down post tests

package require tcltest 2.5
namespace import ::tcltest::*
set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
source [file join $root benches post common.tcl]

# Write a wrdata file: a header of names, then one row a time step
proc writeRun {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.10e $value}] "  "]
    }
    close $channel
}

# Return every current column at its design value
# A column with another subtracted holds 1.4 V, and the other sits one
# design value below it, so every current settles exactly where it is meant to.
proc designColumns {} {
    set columns [dict create]
    foreach {name plus minus design kind} $bench::currents {
        if {$minus eq "-"} {
            dict set columns $plus $design
        } else {
            dict set columns $plus 1.4
            dict set columns $minus [expr {1.4 - $design}]
        }
    }
    return $columns
}

# Write the four files of one power-down run
# pd rises and falls as the deck drives it, and the off current takes one
# value in each of the three holds: the two of the cycle run, then the one
# after the supply ramp.
proc writeRuns {dir holds {dropOffCurrent 0}} {
    lassign $holds first second ramp
    set columns [designColumns]
    set names [list time {*}[dict keys $columns] v(pd)]
    if {!$dropOffCurrent} {
        lappend names off_current
    }
    set levels [dict values $columns]

    # cycle run, off from 1.8 to 7.8 us and from 14 to 16 us
    set rows {}
    for {set step 0} {$step <= 2220} {incr step} {
        set time [expr {$step * 1e-8}]
        set off [expr {$time > 1.805e-6 && $time < 7.8e-6 || $time > 14.005e-6 && $time < 16e-6}]
        set current [expr {!$off ? 1.1e-3 : $time < 10e-6 ? $first : $second}]
        set row [list $time {*}$levels [expr {$off ? 1.4 : 0.0}]]
        if {!$dropOffCurrent} {
            lappend row $current
        }
        lappend rows $row
    }
    writeRun [file join $dir cycle.dat] $names $rows

    # ramp run, off until 3 us
    set rows {}
    for {set step 0} {$step <= 920} {incr step} {
        set time [expr {$step * 1e-8}]
        set off [expr {$time < 3e-6}]
        set row [list $time {*}$levels [expr {$off ? 1.4 : 0.0}]]
        if {!$dropOffCurrent} {
            lappend row [expr {$off ? $ramp : 1.1e-3}]
        }
        lappend rows $row
    }
    writeRun [file join $dir ramp.dat] $names $rows

    # HBT terminals, all at one level
    set nodes {}
    foreach {group collector base emitter} $bench::hbtGroups {
        foreach node [list $collector $base $emitter] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set rows [list [list 0.0 {*}[lmap node $nodes {expr {0.8}}]] \
        [list 1e-6 {*}[lmap node $nodes {expr {0.8}}]]]
    foreach name {cycle_hbt.dat ramp_hbt.dat} {
        writeRun [file join $dir $name] [list time {*}$nodes] $rows
    }
}

# Run the post script on the files in dir and return its off-current figure
proc offFigure {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set output [exec tclsh [file join $::root benches post powerdown.tcl]]
    if {![regexp -line {^idd_off_ua = (\S+)$} $output -> value]} {
        error "no idd_off_ua in the output:\n$output"
    }
    return $value
}

set runDir [makeDirectory powerdown_run]

test powerdown-1.1 {the second cycle hold is the worst} -body {
    writeRuns $runDir {0.02e-6 0.3e-6 0.05e-6}
    offFigure $runDir
} -result 0.3

test powerdown-1.2 {the first cycle hold is the worst} -body {
    writeRuns $runDir {0.3e-6 0.02e-6 0.05e-6}
    offFigure $runDir
} -result 0.3

test powerdown-1.3 {the hold after the supply ramp is the worst} -body {
    writeRuns $runDir {0.02e-6 0.05e-6 0.3e-6}
    offFigure $runDir
} -result 0.3

test powerdown-2.1 {a run without the off current fails} -body {
    writeRuns $runDir {0.02e-6 0.05e-6 0.3e-6} 1
    offFigure $runDir
} -returnCodes error -match glob -result {*off_current*}

removeDirectory powerdown_run
cleanupTests

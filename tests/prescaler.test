# Prescaler period counting tests

package require tcltest 2.5
namespace import ::tcltest::*
set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
lappend auto_path [file join $root meas]
package require emelmeas
namespace import ::emelmeas::*

# Return count input edges every period from start
proc inputEdges {start period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$start + $index * $period}]
    }
    return $edges
}

# Return output edges that follow the given ratios, the first one latency
# after input edge first
proc outputEdges {inputs first latency ratios} {
    set index $first
    set edges [list [expr {[lindex $inputs $index] + $latency}]]
    foreach ratio $ratios {
        incr index $ratio
        lappend edges [expr {[lindex $inputs $index] + $latency}]
    }
    return $edges
}

set period [expr {1.0 / 280e6}]
set inputs [inputEdges 0.0 $period 200]

test edges-1.1 {a sampled sine gives its upward zero crossings} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * 100e6 * $time - 1.0)}]
    }
    set edges [rising_edges $times $values 0.0 -0.5]
    list [llength $edges] [format %.3f [expr {1e9 * [lindex $edges 0]}]] \
        [format %.3f [expr {1e9 * ([lindex $edges end] - [lindex $edges 0])}]]
} -result {4 1.592 30.000}

test edges-1.2 {ringing about the level makes one edge until the arm is reached again} -body {
    lmap edge [rising_edges {0 1 2 3 4 5 6 7 8} {0 1 0.9 1.1 0.95 1.2 0 0.2 2} 1.0 0.1] {format %.3f $edge}
} -result {1.000 7.444}

test edges-2.1 {an arm at or above the level is refused} -body {
    rising_edges {0 1 2} {0 1 0} 0.5 0.5
} -returnCodes error -result {rising_edges: arm 0.5 is not below level 0.5}

test edges-2.2 {a garbled sample fails} -body {
    rising_edges {0 1 2} {0 1.0x 0} 0.5 0.0
} -returnCodes error -match glob -result {*"1.0x", which is not a finite number}

test count-1.1 {every period counts its ratio} -body {
    set edges [outputEdges $::inputs 3 2.1e-9 {16 16 17 17 16 17 16}]
    lmap count [cycle_counts $edges $::inputs] {format %.2f $count}
} -result {16.00 16.00 17.00 17.00 16.00 17.00 16.00}

test count-1.2 {output edges a picosecond either side of input edges count the same} -body {
    set edges [outputEdges $::inputs 3 0.0 {16 17 16}]
    set edges [lmap edge $edges sign {1 -1 1 -1} {expr {$edge + $sign * 1e-12}}]
    lmap count [cycle_counts $edges $::inputs] {expr {round($count)}}
} -result {16 17 16}

test count-1.3 {a dropped count is one period not as commanded} -body {
    set edges [outputEdges $::inputs 3 2.1e-9 {16 16 15 17}]
    ratio_errors [cycle_counts $edges $::inputs] {16 16 16 17}
} -result 1

test count-1.4 {an output edge that wanders by half a cycle is not as commanded} -body {
    set edges [outputEdges $::inputs 3 2.1e-9 {16 16 16}]
    lset edges 2 [expr {[lindex $edges 2] + 0.5 * $::period}]
    ratio_errors [cycle_counts $edges $::inputs] {16 16 16}
} -result 2

test count-2.1 {an input that stops before the last output edge fails} -body {
    set edges [outputEdges $::inputs 3 2.1e-9 {16 16}]
    cycle_counts $edges [lrange $::inputs 0 30]
} -returnCodes error -match glob -result {cycle_counts: the output edges from * are not inside the input's*}

test count-2.2 {an input with missing cycles fails} -body {
    set edges [outputEdges $::inputs 3 2.1e-9 {16 16}]
    cycle_counts $edges [lreplace $::inputs 20 22]
} -returnCodes error -match glob -result {cycle_counts: the input cycle at * lasts * after one of *}

test count-2.3 {a garbled edge list fails} -body {
    cycle_counts {1e-9 2e-9x} $::inputs
} -returnCodes error -match glob -result {*"2e-9x", which is not a finite number}

test count-2.4 {edges out of order fail} -body {
    cycle_counts {60e-9 20e-9} $::inputs
} -returnCodes error -result {cycle_counts: output edges not increasing at 20e-9}

test count-2.5 {a single output edge gives no period} -body {
    cycle_counts {20e-9} $::inputs
} -returnCodes error -result {cycle_counts: 1 output edges, at least two are needed}

test ratio-2.1 {counts and ratios of different lengths fail} -body {
    ratio_errors {16.0 17.0} {16}
} -returnCodes error -result {ratio_errors: 2 counts but 1 ratios}

test ratio-2.2 {no periods fail} -body {
    ratio_errors {} {}
} -returnCodes error -result {ratio_errors: no periods}

test levels-1.1 {levels are read at the given instants} -body {
    levels_at {0 1 2 3} {0 0 1.4 1.4} {0.5 1.4 1.6 3} 0.7
} -result {0 0 1 1}

test levels-2.1 {an instant outside the data fails} -body {
    levels_at {0 1 2 3} {0 0 1.4 1.4} {3.5} 0.7
} -returnCodes error -result {levels_at: 3.5 lies outside the data (0 to 3)}

# Write a run of the prescaler bench
# A sine at frequency, whose input is cut at inputEnd, and fdiv edges spaced
# by the ratios from the first input edge after 62 ns plus 3 ns. mc moves 3 ns
# after each edge to the level that commands the next period.
proc writeRun {path frequency ratios commanded {inputEnd 1}} {
    set supply 1.4
    set cycle [expr {1.0 / $frequency}]
    set edges [list [expr {ceil(62e-9 / $cycle) * $cycle + 3e-9}]]
    foreach ratio $ratios {
        lappend edges [expr {[lindex $edges end] + $ratio * $cycle}]
    }
    set levels [lmap ratio [lrange $commanded 1 end] {expr {$ratio == 17 ? $supply : 0.0}}]
    set mc [expr {[lindex $commanded 0] == 17 ? $supply : 0.0}]
    set stop [expr {[lindex $edges end] + 1.5 * $cycle}]
    set next 0
    set channel [open $path w]
    puts $channel "time vin v(fdiv) v(mc) idd v(vdd) v(start)"
    for {set step 0} {$step * 0.1e-9 <= $stop} {incr step} {
        set time [expr {$step * 0.1e-9}]
        while {$next < [llength $edges] && $time >= [lindex $edges $next]} {
            incr next
        }
        set last [expr {$next - 1}]
        set fdiv [expr {$last >= 0 && $time < [lindex $edges $last] + 25e-9 ? $supply : 0.0}]
        if {$last >= 0 && $last < [llength $levels] && $time > [lindex $edges $last] + 3e-9} {
            set mc [lindex $levels $last]
        }
        set input [expr {$time < $inputEnd ? 0.05 * sin(2 * acos(-1) * $frequency * $time) : 0.0}]
        set start [expr {$time < 60e-9 ? 0.0 : 1.0}]
        puts $channel [format "%.4e %.6e %.6e %.6e %.6e %.6e %.6e" $time $input $fdiv $mc 115e-6 $supply $start]
    }
    close $channel
}

# Run the post script on the runs in a folder
proc runPost {folder} {
    exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches post prescaler.tcl] 2>@1
}

test post-1.1 {the post reads every period of both runs and prints the figures} -setup {
    set folder [makeDirectory prescaler_good]
    writeRun [file join $folder high.dat] 280e6 {16 16 17 16 17 17} {16 16 17 16 17 17}
    writeRun [file join $folder low.dat] 170e6 {16 16 17 17} {16 16 17 17}
} -body {
    set output [runPost $folder]
    regexp -all -inline -line {^\S+ = .*$} $output
} -cleanup {
    removeDirectory prescaler_good
} -result {{errors = 0} {f_low_mhz = 170} {f_high_mhz = 280} {pre_idd_ua = 115}}

test post-1.2 {a dropped count is an error in the figure} -setup {
    set folder [makeDirectory prescaler_dropped]
    writeRun [file join $folder high.dat] 280e6 {16 16 17 16 16 17} {16 16 17 16 17 17}
    writeRun [file join $folder low.dat] 170e6 {16 16 17 17} {16 16 17 17}
} -body {
    set output [runPost $folder]
    regexp -line -inline {^errors = .*$} $output
} -cleanup {
    removeDirectory prescaler_dropped
} -result {{errors = 1}}

test post-1.3 {rows that print the same time, as around an XSPICE event, are read once} -setup {
    set folder [makeDirectory prescaler_repeated]
    set path [file join $folder high.dat]
    writeRun $path 280e6 {16 16 17 16 17 17} {16 16 17 16 17 17}
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [linsert $lines 2000 [lindex $lines 2000] [lindex $lines 2000]] \n]
    close $channel
    writeRun [file join $folder low.dat] 170e6 {16 16 17 17} {16 16 17 17}
} -body {
    set output [runPost $folder]
    regexp -line -inline {^errors = .*$} $output
} -cleanup {
    removeDirectory prescaler_repeated
} -result {{errors = 0}}

test post-2.1 {an input that stops early fails the post} -setup {
    set folder [makeDirectory prescaler_cut]
    writeRun [file join $folder high.dat] 280e6 {16 16 17 16 17 17} {16 16 17 16 17 17} 200e-9
    writeRun [file join $folder low.dat] 170e6 {16 16 17 17} {16 16 17 17}
} -body {
    runPost $folder
} -cleanup {
    removeDirectory prescaler_cut
} -returnCodes error -match glob -result {*high: the tank stops at *}

test post-2.2 {a run that never toggles mc fails the post} -setup {
    set folder [makeDirectory prescaler_static]
    writeRun [file join $folder high.dat] 280e6 {16 16 17 17 17 17 17} {16 16 17 17 17 17 17}
    writeRun [file join $folder low.dat] 170e6 {16 16 17 17} {16 16 17 17}
} -body {
    runPost $folder
} -cleanup {
    removeDirectory prescaler_static
} -returnCodes error -match glob -result {*alternates the ratio over 2 periods, at least 4 are needed*}

test post-2.3 {a high run no faster than the low run fails the post} -setup {
    set folder [makeDirectory prescaler_band]
    writeRun [file join $folder high.dat] 170e6 {16 16 17 16 17 17} {16 16 17 16 17 17}
    writeRun [file join $folder low.dat] 170e6 {16 16 17 17} {16 16 17 17}
} -body {
    runPost $folder
} -cleanup {
    removeDirectory prescaler_band
} -returnCodes error -match glob -result {*is not 10% above the low run's*}

test post-2.4 {a missing run fails the post} -setup {
    set folder [makeDirectory prescaler_missing]
    writeRun [file join $folder high.dat] 280e6 {16 16 17 16 17 17} {16 16 17 16 17 17}
} -body {
    runPost $folder
} -cleanup {
    removeDirectory prescaler_missing
} -returnCodes error -match glob -result {*low.dat*}

cleanupTests

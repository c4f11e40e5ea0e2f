# CPU time log tests

package require tcltest 2.5
namespace import ::tcltest::*
set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]

# Run the load deck and return its wall time and logged CPU time
proc runLoad {} {
    set start [clock milliseconds]
    set output [exec -ignorestderr ngspice -b [file join $::testsDir cases cpu_load.sp] 2>@1]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp {CPU time of the run: ([0-9.]+) s} $output -> cpu]} {
        error "no CPU time in the run's output"
    }
    return [list $wall $cpu]
}

test cpu-1.1 {a busy run logs a CPU time between a fifth of its wall time and its wall time} -setup {
    set here [pwd]
    cd $root
} -body {
    lassign [runLoad] wall cpu
    expr {$cpu >= 0.2 * $wall && $cpu <= 1.05 * $wall + 0.05 ? "ok" : "cpu $cpu s against wall $wall s"}
} -cleanup {
    cd $here
} -result ok

test cpu-2.1 {the script fails when no ngspice runs above it} -body {
    exec tclsh [file join $root benches post cpu_time.tcl]
} -returnCodes error -match glob -result {*cpu_time: no ngspice process above*}

cleanupTests

# Power-down current, wake-up and HBT voltages

source [file join [file dirname [info script]] common.tcl]

set window 6e-6

# Return the times at which pd crosses half the supply in one direction
proc edges {run direction} {
    set times [dict get $run time]
    set levels [dict get $run v(pd)]
    set half [expr {0.5 * [emelmeas::worst max $levels]}]
    set found {}
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
        level0 [lrange $levels 0 end-1] level1 [lrange $levels 1 end] {
        set below0 [expr {$level0 < $half}]
        set below1 [expr {$level1 < $half}]
        if {$below0 == $below1 || $below1 != ($direction eq "falling")} continue
        lappend found [expr {$time0 + ($time1 - $time0) * ($half - $level0) / ($level1 - $level0)}]
    }
    return $found
}

# Return the samples from t0 to t1
proc slice {times values t0 t1} {
    set first [lsearch -sorted -real -bisect $times $t0]
    set last [lsearch -sorted -real -bisect $times $t1]
    return [list [lrange $times [expr {max($first, 0)}] $last] [lrange $values [expr {max($first, 0)}] $last]]
}

# Take the settled values while running, before pd first rises
set cycle [bench::data cycle.dat]
set cycleTimes [dict get $cycle time]
lassign [edges $cycle rising] offStart
set t0 0.5e-6
if {$offStart eq "" || $offStart < $t0 + $bench::window} {
    error "powerdown: pd rises before the settled window ends"
}
lassign [bench::settled $cycle $t0 powerdown] settled outOfRange

# Read the off current over 0.1 us that ends 20 ns before each wake
set wakes [edges $cycle falling]
if {[llength $wakes] != 2} {
    error "powerdown: the cycle run has [llength $wakes] wakes, not 2"
}
set offCurrents {}
foreach wake $wakes {
    set current [emelmeas::average $cycleTimes [dict get $cycle off_current] [expr {$wake - 0.12e-6}] [expr {$wake - 0.02e-6}]]
    puts [format "powerdown: %.4g uA off before the wake at %.3f us" [expr {1e6 * $current}] [expr {1e6 * $wake}]]
    lappend offCurrents $current
}
set rampRun [bench::data ramp.dat]
set rampTimes [dict get $rampRun time]
lassign [edges $rampRun falling] rampWake
if {$rampWake eq ""} {
    error "powerdown: pd never falls after the supply ramp"
}
set current [emelmeas::average $rampTimes [dict get $rampRun off_current] [expr {$rampWake - 0.12e-6}] [expr {$rampWake - 0.02e-6}]]
puts [format "powerdown: %.4g uA off after the supply ramp with pd high" [expr {1e6 * $current}]]
lappend offCurrents $current

# Time each current into its 2% band after every wake
# A current still outside its band at the window's end reports the whole
# window, and so does a dead or runaway branch, which has no band to enter.
set wakeTimes {}
foreach {run wake} [list $cycle [lindex $wakes 0] $cycle [lindex $wakes 1] $rampRun $rampWake] {
    if {$outOfRange > 0} {
        lappend wakeTimes $window
        continue
    }
    set times [dict get $run time]
    set worst 0.0
    foreach {name plus minus design kind} $bench::currents {
        lassign [slice $times [bench::column $run $plus $minus] $wake [expr {$wake + $window}]] windowTimes values
        set settle [emelmeas::settle_time $windowTimes $values [dict get $settled $name] 0.02 $wake]
        set worst [expr {max($worst, $settle)}]
    }
    puts [format "powerdown: every current within 2%% at %.3f us after pd falls at %.3f us" \
        [expr {1e6 * $worst}] [expr {1e6 * $wake}]]
    lappend wakeTimes $worst
}
if {$outOfRange > 0} {
    puts "powerdown: $outOfRange settled values lie outside their design range"
}
set wakeUs [expr {1e6 * [emelmeas::worst max $wakeTimes]}]

# Report the figures
bench::figure idd_off_ua [expr {1e6 * [emelmeas::worst max $offCurrents]}]
bench::figure wake_us $wakeUs
set peaks [bench::hbtPeaks {cycle_hbt.dat ramp_hbt.dat}]
bench::figure vce_off_max_v [dict get $peaks vce]
bench::figure veb_off_max_v [dict get $peaks veb]

# Start-up settling and HBT voltages

source [file join [file dirname [info script]] common.tcl]

# Skip the HBT voltages for a deck that holds only the currents
set currentsOnly [expr {"--currents-only" in $argv}]

# Take the settled values from the run that starts conducting
set settledRun [bench::data settled.dat]
set settledTimes [dict get $settledRun time]
set t0 0.5e-6
set t1 [expr {$t0 + $bench::window}]
set outOfRange 0
foreach {name plus minus design kind} $bench::currents {
    set value [emelmeas::average $settledTimes [bench::column $settledRun $plus $minus] $t0 $t1]
    dict set settled $name $value
    lassign [dict get $bench::ranges $kind] low high
    set ratio [expr {$value / $design}]
    if {$ratio < $low || $ratio > $high} {
        puts [format "startup: %s settles at %.4g, %.2f times its design value" $name $value $ratio]
        incr outOfRange
    }
}

# Time each current into its 2% band after the ramp
# The mixer and LO buffer currents carry LO ripple, so every current is
# averaged over one LO period before it is held to its band.
set rampRun [bench::data ramp.dat]
set rampTimes [dict get $rampRun time]
set rampEnd 1e-6
set runEnd [lindex $rampTimes end]
set loPeriod [expr {1 / 210.7e6}]
set times {}
foreach {name plus minus design kind} $bench::currents {
    set values [bench::column $rampRun $plus $minus]
    lassign [emelmeas::moving_average $rampTimes $values $loPeriod] meanTimes means
    set settle [emelmeas::settle_time $meanTimes $means [dict get $settled $name] 0.02 $rampEnd]
    puts [format "startup: %s within 2%% at %.3f us after the ramp" $name [expr {1e6 * $settle}]]
    lappend times $settle
}
set settleUs [expr {1e6 * [emelmeas::worst max $times]}]

# Report a dead or runaway branch as never settled
if {$outOfRange > 0} {
    puts "startup: $outOfRange settled values lie outside their design range"
    set settleUs [expr {1e6 * ($runEnd - $rampEnd)}]
}
bench::figure settle_us $settleUs
bench::figure bias_out_of_range $outOfRange
if {$currentsOnly} {
    return
}

# Report the worst HBT voltages
foreach {file figure} {vce.txt vce_max_v veb.txt veb_max_v} {
    set values [dict values [emelmeas::read_figures [file join $::env(SIGNOFF_DIR) $file]]]
    bench::figure $figure [emelmeas::worst max $values]
}

# Start-up settling and HBT voltages

source [file join [file dirname [info script]] common.tcl]

# Skip the HBT voltages for a deck that holds only the currents
set currentsOnly [expr {"--currents-only" in $argv}]

# Take the settled values from the run that starts conducting
# The LO-quiet ramp is held to these values. The currents at the end of the
# ramp with the LO on must lie in their design range as well.
lassign [bench::settled [bench::data settled.dat] 0.5e-6 startup] settled outOfRange
if {!$currentsOnly} {
    lassign [bench::settled [bench::data ramp_lo.dat] 2.75e-6 startup] loValues loOutOfRange
    incr outOfRange $loOutOfRange
}

# Time each current into its 2% band after the ramp
# Any LO ripple is averaged over one LO period before a current is held to its band.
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

# Report the worst HBT voltages, from t = 0 of the ramp and with the LO on
set peaks [bench::hbtPeaks {ramp_hbt.dat ramp_lo_hbt.dat}]
bench::figure vce_max_v [dict get $peaks vce]
bench::figure veb_max_v [dict get $peaks veb]

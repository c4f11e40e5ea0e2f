# Start-up settling and HBT voltages

source [file join [file dirname [info script]] common.tcl]

# Bias currents with their design values at tt (uA) and reference
# PTAT currents may move from 0.6 to 1.5 times the value over corners, stable
# ones from 0.7 to 1.4 times; outside that a branch is dead or runaway.
set currents {
    @n.xtop.xbias.xmpa.nsg13_hv_pmos[ids]   5    ptat
    @n.xtop.xbias.xmpc.nsg13_hv_pmos[ids]   10   stable
    @n.xtop.xbias.xmnl1.nsg13_hv_nmos[ids]  10   ptat
    @n.xtop.xbias.xmnl2.nsg13_hv_nmos[ids]  5    ptat
    @n.xtop.xbias.xmprep.nsg13_hv_pmos[ids] 32   stable
    @n.xtop.xbias.xmpsw.nsg13_hv_pmos[ids]  16   stable
    @n.xtop.xbias.xmplo.nsg13_hv_pmos[ids]  6    ptat
    @q.xtop.xlna.xq1a.qnpn13g2[ic]          48   ptat
    @q.xtop.xlna.xq2a.qnpn13g2[ic]          5    ptat
    @n.xtop.xlna.xmp1.nsg13_hv_pmos[ids]    140  ptat
    @n.xtop.xlna.xmp2.nsg13_hv_pmos[ids]    160  ptat
    @q.xtop.xmixer.xqr.qnpn13g2[ic]         32   stable
    @q.xtop.xmixer.xq3a.qnpn13g2[ic]        32   stable
    @n.xtop.xmixer.xmt.nsg13_hv_nmos[ids]   320  stable
    @n.xtop.xmixer.xmb.nsg13_hv_pmos[ids]   136  stable
    @n.xtop.xlobuf.xmt.nsg13_hv_nmos[ids]   60   ptat
}
set ranges {ptat {0.6 1.5} stable {0.7 1.4}}

# Take the settled values from the run that starts conducting
set settledRun [bench::data settled.dat]
set settledTimes [dict get $settledRun time]
set t0 1.5e-6
set t1 [expr {$t0 + $bench::window}]
set outOfRange 0
foreach {name design kind} $currents {
    set value [expr {abs([emelmeas::average $settledTimes [dict get $settledRun $name] $t0 $t1])}]
    dict set settled $name $value
    lassign [dict get $ranges $kind] low high
    set ratio [expr {$value / ($design * 1e-6)}]
    if {$ratio < $low || $ratio > $high} {
        puts [format "startup: %s settles at %.3g A, %.2f times its design value" $name $value $ratio]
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
foreach {name design kind} $currents {
    set values {}
    foreach value [dict get $rampRun $name] {
        lappend values [expr {abs($value)}]
    }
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

# Report the worst HBT voltages
foreach {file figure} {vce.txt vce_max_v veb.txt veb_max_v} {
    set values [dict values [emelmeas::read_figures [file join $::env(SIGNOFF_DIR) $file]]]
    bench::figure $figure [emelmeas::worst max $values]
}

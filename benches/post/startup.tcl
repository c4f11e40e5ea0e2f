# Start-up settling and HBT voltages

source [file join [file dirname [info script]] common.tcl]

# Bias currents as the drop on their own resistor, or a block's supply current
# Each entry: name, column, column subtracted (or -), design value at tt.
# PTAT currents may move from 0.6 to 1.5 times the value over corners, stable
# ones from 0.7 to 1.4 times; outside that a branch is dead or runaway.
set currents {
    bias_ptat      v(vdd)                        v(xtop.xbias.sa)       0.1     ptat
    bias_stable    v(vdd)                        v(xtop.xbias.sc)       0.1     stable
    bias_lna1      v(xtop.xbias.snl1)            -                      0.1     ptat
    bias_lna2      v(xtop.xbias.snl2)            -                      0.1     ptat
    bias_replica   v(vdd)                        v(xtop.xbias.srep)     0.099   stable
    bias_switch    v(vdd)                        v(xtop.xbias.ssw)      0.099   stable
    bias_lobuf     v(vdd)                        v(xtop.xbias.slo)      0.1     ptat
    lna_q1_source  v(vdd)                        v(xtop.xlna.sp1)       0.110   ptat
    lna_q2_source  v(vdd)                        v(xtop.xlna.sp2)       0.110   ptat
    lna_q2         v(xtop.xlna.e2)               -                      0.0385  ptat
    lna_supply     i(vilna)                      -                      325e-6  ptat
    mixer_replica  v(xtop.xmixer.replica_emitter) -                     0.133   stable
    mixer_q3a      v(xtop.xmixer.emitter_a)      v(xtop.xmixer.degen)   0.104   stable
    mixer_tail     v(xtop.xmixer.tail_source)    -                      0.1024  stable
    mixer_bleed    v(xtop.xmixer.sink_source)    -                      0.1     stable
    lobuf_tail     v(xtop.xlobuf.tail_source)    -                      0.1     ptat
}
set ranges {ptat {0.6 1.5} stable {0.7 1.4}}

# Skip the HBT voltages for a deck that holds only the currents
set currentsOnly [expr {"--currents-only" in $argv}]

proc column {run plus minus} {
    set values {}
    if {$minus eq "-"} {
        foreach value [dict get $run $plus] {
            lappend values [expr {abs($value)}]
        }
        return $values
    }
    foreach high [dict get $run $plus] low [dict get $run $minus] {
        lappend values [expr {abs($high - $low)}]
    }
    return $values
}

# Take the settled values from the run that starts conducting
# The LO-quiet ramp is held to these values. The currents at the end of the
# ramp with the LO on must lie in their design range as well.
proc settledValues {file t0} {
    global currents ranges outOfRange
    set run [bench::data $file]
    set times [dict get $run time]
    set t1 [expr {$t0 + $bench::window}]
    set values [dict create]
    foreach {name plus minus design kind} $currents {
        set value [emelmeas::average $times [column $run $plus $minus] $t0 $t1]
        dict set values $name $value
        lassign [dict get $ranges $kind] low high
        set ratio [expr {$value / $design}]
        if {$ratio < $low || $ratio > $high} {
            puts [format "startup: %s settles at %.4g in %s, %.2f times its design value" $name $value $file $ratio]
            incr outOfRange
        }
    }
    return $values
}

set outOfRange 0
set settled [settledValues settled.dat 0.5e-6]
if {!$currentsOnly} {
    settledValues ramp_lo.dat 2.75e-6
}

# Time each current into its 2% band after the ramp
# Any LO ripple is averaged over one LO period before a current is held to its band.
set rampRun [bench::data ramp.dat]
set rampTimes [dict get $rampRun time]
set rampEnd 1e-6
set runEnd [lindex $rampTimes end]
set loPeriod [expr {1 / 210.7e6}]
set times {}
foreach {name plus minus design kind} $currents {
    set values [column $rampRun $plus $minus]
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

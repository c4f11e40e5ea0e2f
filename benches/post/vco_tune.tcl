# VCO tuning, amplitude and current

source [file join [file dirname [info script]] common.tcl]

set data [bench::data vco_tune.dat]
set times [dict get $data time]
if {![info exists ::env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $::env(SIGNOFF_VDD)

# Holds of the deck's schedule
# Each: band (band1 band0 as a number), vtune level, end of the hold in us.
# A hold is read over its last 0.1 us.
set holds {
    0 high 0.55
    2 high 0.9
    3 high 1.25
    1 high 1.6
    1 low  3.2
    0 low  3.55
    2 low  3.9
    3 low  4.25
}
set window 0.1e-6

# The deck's 50 ps steps read the frequency low by at most this fraction,
# which is added to the lowest frequency to keep it on the safe side
set stepError 0.002
set levels [dict create low 0.2 high [expr {$vdd - 0.2}]]

# The band 01 ramp, read in short windows for the tuning gain
set rampStart 1.64e-6
set rampEnd 2.92e-6
set rampWindow 0.04e-6

# Cut a series down to a window, a sample either side, so that each window
# is read without scanning the whole run
proc slice {values t0 t1} {
    global times
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $t0])}]
    set last [expr {min([llength $times] - 1, [lsearch -sorted -real -bisect $times $t1] + 1)}]
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}
proc tone {values t0 t1} {
    return [emelmeas::tone {*}[slice $values $t0 $t1] $t0 $t1]
}
proc average {values t0 t1} {
    return [emelmeas::average {*}[slice $values $t0 $t1] $t0 $t1]
}

proc difference {data plus minus} {
    return [lmap high [dict get $data $plus] low [dict get $data $minus] {expr {$high - $low}}]
}
set tank [difference $data v(tank_p) v(tank_n)]
set lo [difference $data v(lo_p) v(lo_n)]

# Check the deck's levels in a window
proc check_hold {band level t0 t1} {
    global data times vdd levels
    set tune [average [dict get $data v(vtune)] $t0 $t1]
    if {abs($tune - [dict get $levels $level]) > 0.02} {
        error [format "vtune is %.3f V from %g to %g s, not the %s level" $tune $t0 $t1 $level]
    }
    foreach bit {0 1} {
        set want [expr {($band >> $bit) & 1 ? $vdd : 0.0}]
        set have [average [dict get $data v(band$bit)] $t0 $t1]
        if {abs($have - $want) > 0.02} {
            error [format "band$bit is %.3f V from %g to %g s, not that of band %d" $have $t0 $t1 $band]
        }
    }
    return $tune
}

# Measure every hold
set ends [dict create]
set amplitudes {}
set loAmplitudes {}
set drifts {}
set vcoCurrents {}
set bufferCurrents {}
foreach {band level end} $holds {
    set t1 [expr {$end * 1e-6}]
    set t0 [expr {$t1 - $window}]
    set tune [check_hold $band $level $t0 $t1]
    set tone [tone $tank $t0 $t1]
    set loTone [tone $lo $t0 $t1]

    # Compare the window's halves to show the amplitude has settled
    set middle [expr {0.5 * ($t0 + $t1)}]
    set first [dict get [tone $tank $t0 $middle] amplitude]
    set second [dict get [tone $tank $middle $t1] amplitude]
    lappend drifts [expr {100.0 * abs($second - $first) / $second}]

    set vcoCurrent [expr {1e6 * [average [dict get $data i(vivco)] $t0 $t1]}]
    set bufferCurrent [expr {1e6 * ([average [dict get $data i(vibuf)] $t0 $t1] + [average [dict get $data i(vmbuf)] $t0 $t1])}]
    puts [format "band %d vtune %.3f V: %.3f MHz, tank %.4f V, buffer output %.4f V peak differential, VCO %.1f uA, buffer %.1f uA" \
        $band $tune [expr {[dict get $tone freq] / 1e6}] [dict get $tone amplitude] [dict get $loTone amplitude] $vcoCurrent $bufferCurrent]
    dict set ends $band $level [dict get $tone freq]
    lappend amplitudes [dict get $tone amplitude]
    lappend loAmplitudes [dict get $loTone amplitude]
    lappend vcoCurrents $vcoCurrent
    lappend bufferCurrents $bufferCurrent
}

# Keep the tuning points for the datasheet's curves
set points {}
foreach {band level end} $holds {
    lappend points [list $band [dict get $levels $level] [expr {[dict get $ends $band $level] / 1e6}]]
}

# Report the union and the overlap
set bands {}
foreach band [lsort -integer [dict keys $ends]] {
    lappend bands [list [dict get $ends $band low] [dict get $ends $band high]]
}
set cover [emelmeas::band_cover $bands]
bench::figure f_low_mhz [expr {(1 + $stepError) * [dict get $cover low] / 1e6}]
bench::figure f_high_mhz [expr {[dict get $cover high] / 1e6}]
bench::figure overlap_pct [dict get $cover overlap_pct]

# Report the tuning gain at 210.7 MHz
# Band 01 holds 210.7 MHz near the middle of vtune's range at every corner.
set tunes {}
set freqs {}
for {set t0 $rampStart} {$t0 + $rampWindow <= $rampEnd + 1e-12} {set t0 [expr {$t0 + $rampWindow}]} {
    set t1 [expr {$t0 + $rampWindow}]
    lappend tunes [average [dict get $data v(vtune)] $t0 $t1]
    lappend freqs [dict get [tone $tank $t0 $t1] freq]
}
foreach tune $tunes freq $freqs {
    lappend points [list 1 $tune [expr {$freq / 1e6}]]
}
set channel [open [file join $::env(SIGNOFF_DIR) tuning.txt] w]
foreach point [lsort -integer -index 0 [lsort -real -index 1 $points]] {
    puts $channel [format "%d %.4f %.4f" {*}$point]
}
close $channel
set gain [emelmeas::local_slope $tunes $freqs 210.7e6 0.1]
puts [format "210.7 MHz at vtune %.3f V in band 1" [dict get $gain x]]
bench::figure kvco_mhz_v [expr {[dict get $gain slope] / 1e6}]

# Report the settled amplitudes
bench::figure amp_min_v [emelmeas::worst min $amplitudes]
bench::figure amp_max_v [emelmeas::worst max $amplitudes]
bench::figure amp_drift_pct [emelmeas::worst max $drifts]
bench::figure lo_amp_min_v [emelmeas::worst min $loAmplitudes]

# Report Vce and Vbc of every HBT over the whole run
# Each entry: name, collector, base, emitter (0 is ground).
set hbts {
    vco_q1     v(tank_p)    v(tank_n)          0
    vco_q2     v(tank_n)    v(tank_p)          0
    vcobuf_qp  v(lo_n)      v(xbuf.base_p)     v(xbuf.pair_emitter)
    vcobuf_qn  v(lo_p)      v(xbuf.base_n)     v(xbuf.pair_emitter)
    lobuf_qp   v(lo_out_n)  v(xlobuf.base_p)   v(xlobuf.pair_emitter)
    lobuf_qn   v(lo_out_p)  v(xlobuf.base_n)   v(xlobuf.pair_emitter)
}
dict set data 0 [lmap time $times {expr {0.0}}]
set vceAll {}
set vbcAll {}
foreach {name collector base emitter} $hbts {
    foreach node [list $collector $base $emitter] {
        if {![dict exists $data $node]} {
            error "vco_tune.dat holds no column $node for $name"
        }
    }
    set vce [::tcl::mathfunc::max {*}[lmap c [dict get $data $collector] e [dict get $data $emitter] {expr {$c - $e}}]]
    set vbc [::tcl::mathfunc::max {*}[lmap b [dict get $data $base] c [dict get $data $collector] {expr {$b - $c}}]]
    puts [format "%s: highest Vce %.4f V, highest Vbc %.4f V" $name $vce $vbc]
    lappend vceAll $vce
    lappend vbcAll $vbc
}
bench::figure vce_max_v [emelmeas::worst max $vceAll]
bench::figure vbc_max_v [emelmeas::worst max $vbcAll]

# Report each block's current with its reference, in its hungriest band
bench::figure vco_idd_ua [emelmeas::worst max $vcoCurrents]
bench::figure vcobuf_idd_ua [emelmeas::worst max $bufferCurrents]

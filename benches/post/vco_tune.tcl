# VCO tuning, amplitude and current

source [file join [file dirname [info script]] common.tcl]

set data [bench::data vco_tune.dat]
set times [dict get $data time]
if {![info exists ::env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $::env(SIGNOFF_VDD)

# Windows of the deck's schedule
# Band k holds from 0.305 us + k us, with four vtune levels of 0.25 us each;
# each is measured over its last 0.165 us.
set bandCount 4
set levelCount 4
proc window {band level} {
    set start [expr {0.305e-6 + $band * 1.0e-6 + $level * 0.25e-6}]
    return [list [expr {$start + 0.08e-6}] [expr {$start + 0.245e-6}]]
}

proc difference {data plus minus} {
    return [lmap high [dict get $data $plus] low [dict get $data $minus] {expr {$high - $low}}]
}
set tank [difference $data v(tank_p) v(tank_n)]
set lo [difference $data v(lo_p) v(lo_n)]

# Measure every band at every level
set bands {}
set amplitudes {}
set loAmplitudes {}
set curves {}
for {set band 0} {$band < $bandCount} {incr band} {
    set freqs {}
    set tunes {}
    for {set level 0} {$level < $levelCount} {incr level} {
        lassign [window $band $level] t0 t1
        set tone [emelmeas::tone $times $tank $t0 $t1]
        set tune [emelmeas::average $times [dict get $data v(vtune)] $t0 $t1]
        set loTone [emelmeas::tone $times $lo $t0 $t1]
        puts [format "band %d vtune %.3f V: %.3f MHz, tank %.4f V, lobuf input %.4f V peak differential" \
            $band $tune [expr {[dict get $tone freq] / 1e6}] [dict get $tone amplitude] [dict get $loTone amplitude]]
        lappend freqs [dict get $tone freq]
        lappend tunes $tune
        lappend amplitudes [dict get $tone amplitude]
        lappend loAmplitudes [dict get $loTone amplitude]
    }
    lappend bands [list [emelmeas::worst min $freqs] [emelmeas::worst max $freqs]]
    lappend curves $tunes $freqs
}

# Report the union and the overlap
set cover [emelmeas::band_cover $bands]
bench::figure f_low_mhz [expr {[dict get $cover low] / 1e6}]
bench::figure f_high_mhz [expr {[dict get $cover high] / 1e6}]
bench::figure overlap_pct [dict get $cover overlap_pct]

# Report the tuning gain at 210.7 MHz
# Taken between the two levels that bracket it, in the band where it lies
# nearest the middle of the vtune range, as the synthesizer would pick.
set target 210.7e6
set best {}
foreach {tunes freqs} $curves {
    for {set level 1} {$level < $levelCount} {incr level} {
        set f0 [lindex $freqs $level-1]
        set f1 [lindex $freqs $level]
        if {($f0 - $target) * ($f1 - $target) > 0} continue
        set v0 [lindex $tunes $level-1]
        set v1 [lindex $tunes $level]
        set gain [expr {($f1 - $f0) / ($v1 - $v0)}]
        set tune [expr {$v0 + ($target - $f0) / $gain}]
        set distance [expr {abs($tune - 0.5 * $vdd)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $gain]
        }
    }
}
if {$best eq ""} {
    error "no band reaches 210.7 MHz"
}
bench::figure kvco_mhz_v [expr {[lindex $best 1] / 1e6}]

# Report the amplitudes
bench::figure amp_min_v [emelmeas::worst min $amplitudes]
bench::figure amp_max_v [emelmeas::worst max $amplitudes]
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

# Report each block's current with its reference
set t0 [lindex [window 0 0] 0]
set t1 [lindex [window [expr {$bandCount - 1}] [expr {$levelCount - 1}]] 1]
bench::figure vco_idd_ua [expr {1e6 * [emelmeas::average $times [dict get $data i(vivco)] $t0 $t1]}]
bench::figure vcobuf_idd_ua [expr {1e6 * [emelmeas::average $times [dict get $data i(vibuf)] $t0 $t1]}]

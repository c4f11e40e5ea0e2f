# VCO wake from power-down

source [file join [file dirname [info script]] common.tcl]

set data [bench::data vco_wake.dat]
set times [dict get $data time]
if {![info exists ::env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $::env(SIGNOFF_VDD)

# Find pd's fall
set fall {}
foreach time $times value [dict get $data v(pd)] {
    if {$value < 0.5 * $vdd} {
        set fall $time
        break
    }
}
if {$fall eq ""} {
    error "pd never falls below half of vcc"
}
puts [format "pd falls at %.3f us" [expr {$fall * 1e6}]]

# Take the tank's envelope in 20 ns windows
set tank [lmap high [dict get $data v(tank_p)] low [dict get $data v(tank_n)] {expr {$high - $low}}]
lassign [emelmeas::envelope $times $tank 20e-9 10e-9] centres amplitudes

# Settled value over the last 0.2 us
set end [lindex $times end]
set tail [lmap centre $centres amplitude $amplitudes {
    if {$centre < $end - 0.2e-6} continue
    set amplitude
}]
set settled [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
puts [format "settled amplitude %.4f V peak differential" $settled]
if {$settled < 0.05} {
    error [format "the oscillator has not started by %.2f us (%.4f V)" [expr {$end * 1e6}] $settled]
}

# Report the wake
# A wake that ends inside the last 0.3 us may still be growing into the
# window that sets the settled value, so the run is too short to judge it.
set wake [emelmeas::settle_time $centres $amplitudes $settled 0.1 $fall]
if {$fall + $wake > $end - 0.3e-6} {
    error [format "the tank settles at %.3f us, too close to the run's end at %.3f us" \
        [expr {($fall + $wake) * 1e6}] [expr {$end * 1e6}]]
}
bench::figure wake_us [expr {$wake * 1e6}]
bench::figure amp_v $settled

# Report the highest Vce and Vbc, off and through the wake
# Each entry: name, collector, base, emitter (0 is ground).
set hbts {
    vco_q1     v(tank_p)  v(tank_n)       0
    vco_q2     v(tank_n)  v(tank_p)       0
    vcobuf_qp  v(lo_n)    v(xbuf.base_p)  v(xbuf.pair_emitter)
    vcobuf_qn  v(lo_p)    v(xbuf.base_n)  v(xbuf.pair_emitter)
}
dict set data 0 [lmap time $times {expr {0.0}}]
set vceAll {}
set vbcAll {}
foreach {name collector base emitter} $hbts {
    set vce [::tcl::mathfunc::max {*}[lmap c [dict get $data $collector] e [dict get $data $emitter] {expr {$c - $e}}]]
    set vbc [::tcl::mathfunc::max {*}[lmap b [dict get $data $base] c [dict get $data $collector] {expr {$b - $c}}]]
    puts [format "%s: highest Vce %.4f V, highest Vbc %.4f V" $name $vce $vbc]
    lappend vceAll $vce
    lappend vbcAll $vbc
}
bench::figure vce_max_v [emelmeas::worst max $vceAll]
bench::figure vbc_max_v [emelmeas::worst max $vbcAll]

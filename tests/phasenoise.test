# Phase noise measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] meas]
package require emelmeas

set pi [expr {acos(-1)}]

# Sample a sine of a frequency and phase
proc sine {freq phase length {step 10e-12}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $length} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {sin(2 * acos(-1) * $freq * $time + $phase)}]
    }
    return [list $times $values]
}

# Build crossing lists of a 200 MHz oscillation, the second led by a phase from a time on
proc crossingPair {leadFrom lead {count 200}} {
    set reference {}
    set kicked {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * 5e-9}]
        lappend reference $time
        lappend kicked [expr {$time >= $leadFrom ? $time - $lead / (2 * acos(-1)) * 5e-9 : $time}]
    }
    return [list $reference $kicked]
}

test crossings-1.1 {rising crossings of a 200 MHz sine fall one period apart, at its phase} -body {
    lassign [sine 200e6 0.5 20e-9] times values
    set crossings [emelmeas::rising_crossings $times $values]
    set first [expr {(2 * $pi - 0.5) / (2 * $pi * 200e6)}]
    list [llength $crossings] [expr {abs([lindex $crossings 0] - $first) < 1e-14}] \
        [expr {abs([lindex $crossings 1] - [lindex $crossings 0] - 5e-9) < 1e-14}]
} -result {4 1 1}

test crossings-1.2 {falling crossings are not counted} -body {
    lassign [sine 200e6 0.5 20e-9] times values
    set inverted [lmap value $values {expr {-$value}}]
    set rising [emelmeas::rising_crossings $times $values]
    set falling [emelmeas::rising_crossings $times $inverted]
    expr {abs([lindex $falling 0] - [lindex $rising 0] + 2.5e-9) < 1e-14 || abs([lindex $falling 0] - [lindex $rising 0] - 2.5e-9) < 1e-14}
} -result 1

test crossings-2.1 {a garbled sample fails} -body {
    emelmeas::rising_crossings {0 1e-9 2e-9} {-1 nan 1}
} -returnCodes error -match glob -result {*not a finite number*}

test kicks-1.1 {kicks land at evenly spread phases, spacing periods apart} -body {
    lassign [crossingPair 1 0] reference
    set kicks [emelmeas::isf_kicks $reference 10 4 20]
    lmap kick $kicks {format "%.4g %.4f" {*}$kick}
} -result {{5e-08 0.0000} {1.512e-07 1.5708} {2.525e-07 3.1416} {3.538e-07 4.7124}}

test kicks-2.1 {kicks beyond the run fail} -body {
    lassign [crossingPair 1 0] reference
    emelmeas::isf_kicks $reference 10 16 20
} -returnCodes error -match glob -result {*need crossing*}

test pwl-1.1 {each pulse carries the charge asked for} -body {
    set points [emelmeas::isf_pwl {{1e-9 0} {3e-9 1}} 5e-15 10e-12]
    set area 0.0
    set times [lmap {time current} $points {set time}]
    set currents [lmap {time current} $points {set current}]
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        set area [expr {$area + 0.5 * ([lindex $times $index+1] - [lindex $times $index]) * ([lindex $currents $index] + [lindex $currents $index+1])}]
    }
    format %.4g $area
} -result 1e-14

test pwl-2.1 {overlapping kicks fail} -body {
    emelmeas::isf_pwl {{1e-9 0} {1.005e-9 1}} 5e-15 10e-12
} -returnCodes error -match glob -result {*overlaps*}

test shifts-1.1 {a kicked run that leads gives a positive shift per coulomb} -body {
    lassign [crossingPair 300e-9 0.01] reference kicked
    set shifts [emelmeas::isf_shifts $reference $kicked {{298e-9 0.5}} 1e-15 100e-9]
    format "%.3f %.4g" {*}[lindex $shifts 0]
} -result {0.500 1e+13}

test shifts-1.2 {a kicked run that lags gives a negative shift} -body {
    lassign [crossingPair 300e-9 -0.02] reference kicked
    set shifts [emelmeas::isf_shifts $reference $kicked {{298e-9 0.5}} 1e-15 100e-9]
    format %.4g [lindex $shifts 0 1]
} -result -2e+13

test shifts-1.3 {a second kick lands later by the first one's lead and adds its own} -body {
    lassign [crossingPair 300e-9 0.1] reference kicked
    set second [lindex [crossingPair 600e-9 0.05] 1]
    set kicked [lmap one $kicked two $second {expr {$one + $two - [lindex $reference [lsearch -exact $kicked $one]]}}]
    set shifts [emelmeas::isf_shifts $reference $kicked {{298e-9 0.5} {598e-9 2.0}} 1e-15 100e-9]
    lmap shift $shifts {format "%.3f %.4g" {*}$shift}
} -result {{0.500 1e+14} {2.100 5e+13}}

test shifts-2.1 {runs that differ by cycles fail} -body {
    lassign [crossingPair 300e-9 0.01] reference kicked
    emelmeas::isf_shifts $reference [lrange $kicked 0 end-5] {{298e-9 0.5}} 1e-15 100e-9
} -returnCodes error -match glob -result {*cycle was lost*}

test shifts-2.2 {a zero charge fails} -body {
    lassign [crossingPair 300e-9 0.01] reference kicked
    emelmeas::isf_shifts $reference $kicked {{298e-9 0.5}} 0 100e-9
} -returnCodes error -match glob -result {*charge is zero*}

test reference-1.1 {a run's settled crossings carry on at their own period} -body {
    set crossings {}
    for {set index 0} {$index < 100} {incr index} {
        lappend crossings [expr {1e-9 + $index * 5e-9 + ($index >= 50 ? 1e-12 : 0)}]
    }
    set reference [emelmeas::isf_reference $crossings 0 240e-9]
    format "%.4g %.4g %d" [lindex $reference 0] [expr {[lindex $reference 99] - [lindex $crossings 99]}] [llength $reference]
} -result {1e-09 -1e-12 100}

test reference-2.1 {too few settled crossings fail} -body {
    emelmeas::isf_reference {1e-9 6e-9 11e-9} 0 20e-9
} -returnCodes error -match glob -result {*too few*}

# A sine sensitivity of peak 1/qmax at 64 phases
proc sineShifts {qmax {count 64}} {
    lmap index [lsearch -all [lrepeat $count x] x] {
        set phase [expr {2 * acos(-1) * $index / $count}]
        list $phase [expr {sin($phase) / $qmax}]
    }
}

test noise-1.1 {a sine sensitivity with the tank's own noise gives Leeson's figure with F = 1} -body {
    set kT [expr {1.380649e-23 * 300.15}]
    set r 10e3
    set c 2.6e-12
    set v0 0.3
    set result [emelmeas::phase_noise_dbc [list [list tank [sineShifts [expr {$c * $v0}]] [expr {4 * $kT / $r}]]] 100e3]
    set leeson [expr {10 * log10($kT / ($r * $c ** 2 * $v0 ** 2 * (2 * $pi * 100e3) ** 2))}]
    format %.3f [expr {[dict get $result total_dbc] - $leeson}]
} -result 0.000

test noise-1.2 {twice the density is 3.01 dB more, ten times the offset 20 dB less} -body {
    set shifts [sineShifts 1e-12]
    set one [dict get [emelmeas::phase_noise_dbc [list [list a $shifts 1e-24]] 100e3] total_dbc]
    set two [dict get [emelmeas::phase_noise_dbc [list [list a $shifts 2e-24]] 100e3] total_dbc]
    set far [dict get [emelmeas::phase_noise_dbc [list [list a $shifts 1e-24]] 1e6] total_dbc]
    format "%.2f %.2f" [expr {$two - $one}] [expr {$one - $far}]
} -result {3.01 20.00}

test noise-1.3 {a density that only flows where the sensitivity is zero adds nothing} -body {
    set shifts [sineShifts 1e-12]
    set density [lmap shift $shifts {expr {abs(sin([lindex $shift 0])) < 1e-9 ? 1e-24 : 0}}]
    set base [emelmeas::phase_noise_dbc [list [list a $shifts 1e-24]] 100e3]
    set both [emelmeas::phase_noise_dbc [list [list a $shifts 1e-24] [list b $shifts $density]] 100e3]
    format "%.4f %.4f" [expr {[dict get $both total_dbc] - [dict get $base total_dbc]}] [dict get $both shares b]
} -result {0.0000 0.0000}

test noise-1.4 {shares follow unequal sources in either order} -body {
    set shifts [sineShifts 1e-12]
    set forward [emelmeas::phase_noise_dbc [list [list a $shifts 3e-24] [list b $shifts 1e-24]] 100e3]
    set backward [emelmeas::phase_noise_dbc [list [list b $shifts 1e-24] [list a $shifts 3e-24]] 100e3]
    format "%.2f %.2f %.2f %.2f" [dict get $forward shares a] [dict get $forward shares b] \
        [dict get $backward shares a] [dict get $backward shares b]
} -result {0.75 0.25 0.75 0.25}

test noise-2.1 {no source fails} -body {
    emelmeas::phase_noise_dbc {} 100e3
} -returnCodes error -match glob -result {*no noise source*}

test noise-2.2 {a negative density fails} -body {
    emelmeas::phase_noise_dbc [list [list a [sineShifts 1e-12] -1e-24]] 100e3
} -returnCodes error -match glob -result {*negative density*}

test noise-2.3 {a garbled shift fails} -body {
    emelmeas::phase_noise_dbc [list [list a {{0 1} {1 x} {2 1} {3 1}} 1e-24]] 100e3
} -returnCodes error -match glob -result {*not a finite number*}

# Run the ideal tank once with a kick current and return its rising crossings
proc runTank {folder name kicks} {
    set template [file join $::testsDir cases lc_tank.sp]
    set channel [open $template r]
    set deck [read $channel]
    close $channel
    set output [file join $folder $name.dat]
    set deck [string map [list KICKS [join $kicks] OUTPUT $output] $deck]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    exec -ignorestderr ngspice -b $path > [file join $folder $name.log] 2>@1
    set data [emelmeas::read_wrdata $output]
    return [list [emelmeas::rising_crossings [dict get $data time] [dict get $data v(t)]] $data]
}

test tank-1.1 {the kicked ideal LC tank's phase noise equals Leeson's with F = 1 within 0.1 dB} -setup {
    set folder [file join [temporaryDirectory] lc_tank_[pid]]
    file mkdir $folder
} -body {
    puts "running the ideal LC tank twice in ngspice"
    lassign [runTank $folder reference {0 0 1 0}] reference data
    set kicks [emelmeas::isf_kicks $reference 150 16 60]
    set charge 7.8e-15
    lassign [runTank $folder kicked [emelmeas::isf_pwl $kicks $charge 10e-12]] kicked
    set shifts [emelmeas::isf_shifts $reference $kicked $kicks $charge 150e-9]
    set period [expr {([lindex $reference end] - [lindex $reference 100]) / ([llength $reference] - 101)}]
    set v0 [lindex [emelmeas::dft_bin [dict get $data time] [dict get $data v(t)] [expr {1 / $period}] 2e-6 3e-6] 0]
    set kT [expr {1.380649e-23 * 300.15}]
    set result [emelmeas::phase_noise_dbc [list [list r $shifts [expr {4 * $kT / 10e3}]]] 100e3]
    set leeson [expr {10 * log10($kT / (10e3 * 2.594e-12 ** 2 * $v0 ** 2 * (2 * $pi * 100e3) ** 2))}]
    set error [expr {[dict get $result total_dbc] - $leeson}]
    expr {abs($error) < 0.1 ? "ok" : "phase noise off Leeson's by $error dB"}
} -cleanup {
    file delete -force $folder
} -result ok

test tank-1.2 {one kicked run that serves as its own reference gives the same figure} -setup {
    set folder [file join [temporaryDirectory] lc_tank_single_[pid]]
    file mkdir $folder
} -body {
    puts "running the ideal LC tank once more, kicked, with no reference run"
    set period [expr {2 * $pi * sqrt(220e-9 * 2.594e-12)}]
    set kicks {}
    for {set kick 0} {$kick < 16} {incr kick} {
        lappend kicks [list [expr {1e-6 + ($kick * 60 + $kick / 16.0) * $period}] 0]
    }
    set charge 7.8e-15
    lassign [runTank $folder single [emelmeas::isf_pwl $kicks $charge 10e-12]] kicked data
    set reference [emelmeas::isf_reference $kicked 0.5e-6 0.99e-6]
    set first [lindex $reference 0]
    set fitted [expr {([lindex $reference end] - $first) / ([llength $reference] - 1)}]
    set kicks [lmap kick $kicks {
        set cycles [expr {([lindex $kick 0] - $first) / $fitted}]
        list [lindex $kick 0] [expr {2 * $pi * ($cycles - floor($cycles))}]
    }]
    set shifts [emelmeas::isf_shifts $reference $kicked $kicks $charge 150e-9]
    set v0 [lindex [emelmeas::dft_bin [dict get $data time] [dict get $data v(t)] [expr {1 / $fitted}] 0.5e-6 0.99e-6] 0]
    set kT [expr {1.380649e-23 * 300.15}]
    set result [emelmeas::phase_noise_dbc [list [list r $shifts [expr {4 * $kT / 10e3}]]] 100e3]
    set leeson [expr {10 * log10($kT / (10e3 * 2.594e-12 ** 2 * $v0 ** 2 * (2 * $pi * 100e3) ** 2))}]
    set error [expr {[dict get $result total_dbc] - $leeson}]
    expr {abs($error) < 0.1 ? "ok" : "phase noise off Leeson's by $error dB"}
} -cleanup {
    file delete -force $folder
} -result ok

cleanupTests

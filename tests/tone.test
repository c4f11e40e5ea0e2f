# Oscillation and band cover tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

# Sample a sine on an uneven grid, as ngspice's steps are
proc sine {freq amplitude offset phase length} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $length} {
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $freq * $time + $phase)}]
        set time [expr {$time + ($index % 3 == 0 ? 31e-12 : 47e-12)}]
        incr index
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Known tones
test tone-1.1 {frequency and amplitude of a 210.7 MHz sine} -body {
    lassign [sine 210.7e6 0.3 0.0 0.4 200e-9] times values
    set result [tone $times $values 20e-9 180e-9]
    list [near [dict get $result freq] 210.7e6 1e-4] [near [dict get $result amplitude] 0.3 2e-3]
} -result {1 1}

test tone-1.2 {half the frequency and twice the amplitude are told apart} -body {
    lassign [sine 105.35e6 0.6 0.0 1.1 200e-9] times values
    set result [tone $times $values 20e-9 180e-9]
    list [near [dict get $result freq] 105.35e6 1e-4] [near [dict get $result amplitude] 0.6 2e-3]
} -result {1 1}

test tone-1.3 {an inverted sine on an offset keeps a positive amplitude} -body {
    lassign [sine 240.7e6 -0.15 0.74 0.0 200e-9] times values
    set result [tone $times $values 20e-9 180e-9]
    list [near [dict get $result freq] 240.7e6 1e-4] [near [dict get $result amplitude] 0.15 2e-3]
} -result {1 1}

test tone-1.4 {only the window is measured} -body {
    lassign [sine 180e6 0.2 0.0 0.0 100e-9] times values
    lassign [sine 260e6 0.4 0.0 0.0 100e-9] later laterValues
    set times [concat $times [lmap time [lrange $later 1 end] {expr {$time + 100e-9}}]]
    set values [concat $values [lrange $laterValues 1 end]]
    set early [tone $times $values 10e-9 90e-9]
    set late [tone $times $values 110e-9 190e-9]
    list [near [dict get $early freq] 180e6 1e-3] [near [dict get $late freq] 260e6 1e-3] \
        [near [dict get $early amplitude] 0.2 5e-3] [near [dict get $late amplitude] 0.4 5e-3]
} -result {1 1 1 1}

# Rejected input
test tone-2.1 {a flat waveform} -body {
    tone {0 1e-9 2e-9 3e-9} {0.7 0.7 0.7 0.7} 0 3e-9
} -returnCodes error -match glob -result {*flat*}

test tone-2.2 {fewer than three crossings} -body {
    lassign [sine 10e6 0.3 0.0 0.0 200e-9] times values
    tone $times $values 20e-9 180e-9
} -returnCodes error -match glob -result {*rising crossings*}

test tone-2.3 {a garbled value} -body {
    tone {0 1e-9 2e-9} {0.1 nan -0.1} 0 2e-9
} -returnCodes error -match glob -result {*not a finite number*}

test tone-2.4 {a window outside the data} -body {
    lassign [sine 210.7e6 0.3 0.0 0.0 100e-9] times values
    tone $times $values 50e-9 150e-9
} -returnCodes error -match glob -result {*outside the data*}

test tone-2.5 {times and values of unequal length} -body {
    tone {0 1e-9 2e-9} {0.1 0.2} 0 2e-9
} -returnCodes error -match glob -result {*3 times but 2 values*}

# Band union and overlap
test band_cover-1.1 {union ends and least overlap} -body {
    set result [band_cover {{215e6 266e6} {193e6 236e6} {185e6 214e6} {176e6 198e6}}]
    list [expr {[dict get $result low] / 1e6}] [expr {[dict get $result high] / 1e6}] [format %.3f [dict get $result overlap_pct]]
} -result {176.0 266.0 48.837}

test band_cover-1.2 {the least overlap is found in either order} -body {
    set forward [band_cover {{200e6 230e6} {180e6 210e6} {170e6 190e6}}]
    set backward [band_cover {{170e6 190e6} {180e6 210e6} {200e6 230e6}}]
    list [format %.1f [dict get $forward overlap_pct]] [format %.1f [dict get $backward overlap_pct]]
} -result {33.3 33.3}

test band_cover-1.3 {a gap is a negative overlap} -body {
    format %.1f [dict get [band_cover {{200e6 220e6} {180e6 195e6}}] overlap_pct]
} -result -33.3

test band_cover-2.1 {a band that ends below its start} -body {
    band_cover {{200e6 230e6} {210e6 180e6}}
} -returnCodes error -match glob -result {*not above its start*}

test band_cover-2.2 {a garbled band} -body {
    band_cover {{200e6 230e6} {180e6 x}}
} -returnCodes error -match glob -result {*not a finite number*}

test band_cover-2.3 {a band with one frequency} -body {
    band_cover {{200e6 230e6} {180e6}}
} -returnCodes error -match glob -result {*not a low and a high*}

test band_cover-2.4 {a single band} -body {
    band_cover {{200e6 230e6}}
} -returnCodes error -match glob -result {*at least two bands*}

# Slope at a crossing
test local_slope-1.1 {a straight line gives its own slope and crossing} -body {
    set xs {0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    set ys [lmap x $xs {expr {190e6 + 40e6 * $x}}]
    set result [local_slope $xs $ys 210.7e6 0.15]
    list [format %.4f [dict get $result x]] [format %.3f [expr {[dict get $result slope] / 1e6}]]
} -result {0.5175 40.000}

test local_slope-1.2 {a parabola gives its tangent at the crossing} -body {
    set xs {}
    for {set index 0} {$index <= 40} {incr index} {
        lappend xs [expr {0.2 + 0.025 * $index}]
    }
    set ys [lmap x $xs {expr {200e6 + 30e6 * $x + 10e6 * $x * $x}}]
    set result [local_slope $xs $ys 217.5e6 0.11]
    set x [dict get $result x]
    list [expr {abs($x - 0.5) < 1e-3}] [expr {abs([dict get $result slope] - (30e6 + 20e6 * 0.5)) < 0.05e6}]
} -result {1 1}

test local_slope-1.3 {a falling curve gives a negative slope} -body {
    set xs {1.0 0.9 0.8 0.7 0.6}
    set ys [lmap x $xs {expr {250e6 - 50e6 * (1.0 - $x)}}]
    format %.1f [expr {[dict get [local_slope $xs $ys 235e6 0.15] slope] / 1e6}]
} -result 50.0

test local_slope-2.1 {a level the curve never reaches} -body {
    local_slope {0.2 0.4 0.6} {200e6 205e6 209e6} 210.7e6 0.2
} -returnCodes error -match glob -result {*never reaches*}

test local_slope-2.2 {too few points near the crossing} -body {
    local_slope {0.2 0.4 0.6 0.8} {200e6 205e6 212e6 218e6} 210.7e6 0.1
} -returnCodes error -match glob -result {*at least 3 are needed*}

test local_slope-2.3 {a garbled value} -body {
    local_slope {0.2 0.4 0.6} {200e6 nan 212e6} 210.7e6 0.2
} -returnCodes error -match glob -result {*not a finite number*}

test local_slope-2.4 {lists of unequal length} -body {
    local_slope {0.2 0.4 0.6} {200e6 212e6} 210.7e6 0.2
} -returnCodes error -match glob -result {*3 x values against 2*}

# Envelope
test envelope-1.1 {a sine that grows and settles} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 50e-12}]
        set amplitude [expr {0.3 * (1 - exp(-$time / 100e-9))}]
        lappend times $time
        lappend values [expr {0.7 + $amplitude * sin(2 * acos(-1) * 200e6 * $time)}]
    }
    lassign [envelope $times $values 20e-9 10e-9] centres amplitudes
    set late [lindex $amplitudes end]
    set early [lindex $amplitudes 0]
    list [llength $centres] [format %.3f $late] [expr {$early < 0.05}] [format %.1f [expr {[lindex $centres 0] * 1e9}]]
} -result {99 0.300 1 10.0}

test envelope-2.1 {a record shorter than one window} -body {
    envelope {0 1e-9 2e-9} {0.1 0.2 0.1} 20e-9 10e-9
} -returnCodes error -match glob -result {*less than one window*}

test envelope-2.2 {a garbled value} -body {
    envelope {0 1e-9 2e-9 3e-9} {0.1 nan 0.1 0.2} 1e-9 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

test envelope-2.3 {a window of no width} -body {
    envelope {0 1e-9 2e-9 3e-9} {0.1 0.2 0.1 0.2} 0 1e-9
} -returnCodes error -match glob -result {*must be positive*}

cleanupTests

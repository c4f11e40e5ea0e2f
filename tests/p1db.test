# Compression point tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set pi [expr {acos(-1)}]

# Set up a cubic with its true 1 dB point at -47.8 dBm
# y = x - k x^3 passes a tone of peak A with gain 1 - 0.75 k A^2.
# The level is the available power of an EMF of peak A in 50 ohm.
proc emf_peak {level} {
    expr {sqrt(8 * 50 * 1e-3 * 10 ** ($level / 10.0))}
}
set cubicK [expr {(1 - 10 ** (-1 / 20.0)) / (0.75 * [emf_peak -47.8] ** 2)}]

# Measure the cubic's gain at one level with dft_bin
proc cubic_gain {level} {
    set peak [emf_peak $level]
    set times {}
    set input {}
    set output {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 1e-8}]
        set x [expr {$peak * sin(2 * $::pi * 1e6 * $time)}]
        lappend times $time
        lappend input $x
        lappend output [expr {$x - $::cubicK * $x ** 3}]
    }
    lassign [dft_bin $times $input 1e6 0 4e-6] inAmplitude
    lassign [dft_bin $times $output 1e6 0 4e-6] outAmplitude
    gain_db $outAmplitude $inAmplitude
}

# Solve the cubic for the level 1 dB below the gain at a reference level
proc exact_p1db {reference} {
    set gain [expr {1 - 0.75 * $::cubicK * [emf_peak $reference] ** 2}]
    set peakSquared [expr {(1 - $gain * 10 ** (-1 / 20.0)) / (0.75 * $::cubicK)}]
    expr {10 * log10($peakSquared / (8 * 50 * 1e-3))}
}

set highLevels {-51 -50 -49 -48 -47 -46 -45 -44 -43 -42 -41}
set levels [list -60 {*}$highLevels]
set gains [lmap level $levels {cubic_gain $level}]
set highGains [lrange $gains 1 end]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test p1db-1.1 {a -60 dBm reference reads the cubic's own 1 dB point} -body {
    set point [p1db $levels $gains]
    puts "    -60 dBm reference: [format %.3f $point] dBm, exact [format %.3f [exact_p1db -60]] dBm"
    list [near $point [exact_p1db -60] 0.05] [near $point -47.8 0.3]
} -result {1 1}

test p1db-1.2 {a reference at -51 dBm is already compressed and reads about -46.3 dBm} -body {
    set point [p1db $highLevels $highGains]
    puts "    -51 dBm reference: [format %.3f $point] dBm, exact [format %.3f [exact_p1db -51]] dBm"
    list [near $point [exact_p1db -51] 0.05] [near $point -46.3 0.1]
} -result {1 1}

test p1db-1.6 {the bench's four levels read a 1 dB point between them within 0.2 dB} -setup {
    set savedK $::cubicK
    set ::cubicK [expr {(1 - 10 ** (-1 / 20.0)) / (0.75 * [emf_peak -45.5] ** 2)}]
} -body {
    set benchLevels {-60 -47 -44.5 -42}
    set point [p1db $benchLevels [lmap level $benchLevels {cubic_gain $level}]]
    puts "    bench levels: [format %.3f $point] dBm, exact [format %.3f [exact_p1db -60]] dBm"
    near $point [exact_p1db -60] 0.2
} -cleanup {
    set ::cubicK $savedK
} -result 1

test p1db-1.7 {a 1 dB point below the bench's lowest step reads low, never high} -body {
    set benchLevels {-60 -47 -44.5 -42}
    set point [p1db $benchLevels [lmap level $benchLevels {cubic_gain $level}]]
    puts "    below the steps: [format %.3f $point] dBm, exact [format %.3f [exact_p1db -60]] dBm"
    expr {$point < [exact_p1db -60] && $point > -60}
} -result 1

test p1db-1.3 {pairs in reverse and shuffled order give the same point} -body {
    set forward [p1db $levels $gains]
    set backward [p1db [lreverse $levels] [lreverse $gains]]
    set order {5 0 11 3 8 1 10 2 7 4 9 6}
    set shuffled [p1db [lmap index $order {lindex $levels $index}] [lmap index $order {lindex $gains $index}]]
    list [near $backward $forward 1e-9] [near $shuffled $forward 1e-9]
} -result {1 1}

test p1db-1.4 {a straight line in dB interpolates exactly} -body {
    format %.6f [p1db {-30 -20 -10 0} {10.0 10.0 9.8 8.8}]
} -result -2.000000

test p1db-1.5 {the first fall counts when the gain expands before it compresses} -body {
    format %.6f [p1db {-40 -30 -20 -10 0} {10.0 10.5 8.5 11.0 5.0}]
} -result -22.500000

# Rejected input
test p1db-2.1 {two levels are not enough} -body {
    p1db {-60 -40} {10 8}
} -returnCodes error -match glob -result {*three levels*}

test p1db-2.2 {lists of different lengths} -body {
    p1db {-60 -50 -40} {10 9}
} -returnCodes error -match glob -result {*3 levels but 2 gains*}

test p1db-2.3 {a level given twice} -body {
    p1db {-60 -50 -50 -40} {10 9.8 9.7 8}
} -returnCodes error -match glob -result {*given twice*}

test p1db-2.4 {no compression within the levels} -body {
    p1db {-60 -58 -56 -54} [lmap level {-60 -58 -56 -54} {cubic_gain $level}]
} -returnCodes error -match glob -result {*never falls 1 dB*}

test p1db-2.5 {a gain that is not a number} -body {
    p1db {-60 -50 -40} {10 nan 8}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

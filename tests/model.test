# Model fit and intercept tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set pi [expr {acos(-1)}]
set amplitudes {1e-3 5e-3 10e-3 20e-3}

proc relative_error {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Fundamental of a cubic from its describing function
proc cubic_responses {a1 a3 amplitudes} {
    lmap amplitude $amplitudes {expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3}}
}

# Measure the fundamental of a sampled cubic with dft_bin
# Twenty periods of 200 MHz at 64 points a period
proc sampled_responses {a1 a3 amplitudes} {
    set freq 200e6
    set step [expr {1.0 / ($freq * 64)}]
    set times {}
    for {set index 0} {$index <= 20 * 64} {incr index} {
        lappend times [expr {$index * $step}]
    }
    lmap amplitude $amplitudes {
        set values [lmap time $times {
            set x [expr {$amplitude * cos(2 * $::pi * $freq * $time)}]
            expr {$a1 * $x + $a3 * $x ** 3}
        }]
        lindex [dft_bin $times $values $freq 0 [lindex $times end]] 0
    }
}

# Pass two tones through a cubic and read one tone and one product
# The window is one period of the 1 MHz spacing, sampled every nanosecond.
proc two_tone {a1 a3 peak side} {
    set f1 10e6
    set f2 11e6
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-9}]
        set x [expr {$peak * (cos(2 * $::pi * $f1 * $time) + cos(2 * $::pi * $f2 * $time))}]
        lappend times $time
        lappend values [expr {$a1 * $x + $a3 * $x ** 3}]
    }
    if {$side eq "lower"} {
        set tone $f1
        set product [expr {2 * $f1 - $f2}]
    } else {
        set tone $f2
        set product [expr {2 * $f2 - $f1}]
    }
    set fundamental [lindex [dft_bin $times $values $tone 0 1e-6] 0]
    set im3 [lindex [dft_bin $times $values $product 0 1e-6] 0]
    list $fundamental $im3
}

# Power of a peak amplitude in 50 ohm
proc peak_dbm {peak} {
    expr {10 * log10($peak ** 2 / (2 * 50) / 1e-3)}
}

# Intercept read from a two-tone run at a 2 mV tone
proc two_tone_iip3 {a1 a3 side} {
    set peak 2e-3
    lassign [two_tone $a1 $a3 $peak $side] fundamental im3
    iip3_dbm [peak_dbm $peak] $fundamental $im3
}

test model-1.1 {the fit reads a1 and a3 back from the describing function} -body {
    set fit [fit_cubic $amplitudes [cubic_responses 5 -800 $amplitudes]]
    puts "    a1 [dict get $fit linear], a3 [dict get $fit cubic]"
    list [expr {[relative_error [dict get $fit linear] 5] < 1e-9}] \
        [expr {[relative_error [dict get $fit cubic] -800] < 1e-9}]
} -result {1 1}

test model-1.2 {an expanding stage reads back a positive a3} -body {
    set fit [fit_cubic $amplitudes [cubic_responses 5 800 $amplitudes]]
    puts "    a1 [dict get $fit linear], a3 [dict get $fit cubic]"
    list [expr {[relative_error [dict get $fit linear] 5] < 1e-9}] \
        [expr {[relative_error [dict get $fit cubic] 800] < 1e-9}]
} -result {1 1}

test model-1.3 {two points fit exactly} -body {
    set fit [fit_cubic {2e-3 8e-3} [cubic_responses 3 -200 {2e-3 8e-3}]]
    list [expr {[relative_error [dict get $fit linear] 3] < 1e-9}] \
        [expr {[relative_error [dict get $fit cubic] -200] < 1e-9}]
} -result {1 1}

test model-1.4 {points in reverse and shuffled order give the same fit} -body {
    set responses [cubic_responses 5 -800 $amplitudes]
    set forward [fit_cubic $amplitudes $responses]
    set backward [fit_cubic [lreverse $amplitudes] [lreverse $responses]]
    set order {2 0 3 1}
    set shuffled [fit_cubic [lmap index $order {lindex $amplitudes $index}] \
        [lmap index $order {lindex $responses $index}]]
    lmap fit [list $backward $shuffled] {
        expr {[relative_error [dict get $fit linear] [dict get $forward linear]] < 1e-12
            && [relative_error [dict get $fit cubic] [dict get $forward cubic]] < 1e-12}
    }
} -result {1 1}

test model-1.5 {sampled waveforms read a1 and a3 back within 1%} -body {
    set fit [fit_cubic $amplitudes [sampled_responses 5 -800 $amplitudes]]
    puts "    sampled: a1 [dict get $fit linear], a3 [dict get $fit cubic]"
    list [expr {[relative_error [dict get $fit linear] 5] < 0.01}] \
        [expr {[relative_error [dict get $fit cubic] -800] < 0.01}]
} -result {1 1}

test model-1.6 {sampled waveforms at three amplitudes of an expanding stage} -body {
    set fit [fit_cubic {2e-3 7e-3 15e-3} [sampled_responses 2 300 {2e-3 7e-3 15e-3}]]
    puts "    sampled: a1 [dict get $fit linear], a3 [dict get $fit cubic]"
    list [expr {[relative_error [dict get $fit linear] 2] < 0.01}] \
        [expr {[relative_error [dict get $fit cubic] 300] < 0.01}]
} -result {1 1}

test model-1.7 {doubling a3 moves the fitted a3 by more than 40%} -body {
    set original [dict get [fit_cubic $amplitudes [sampled_responses 5 -800 $amplitudes]] cubic]
    set doubled [dict get [fit_cubic $amplitudes [sampled_responses 5 -1600 $amplitudes]] cubic]
    puts "    a3 -800 reads $original, a3 -1600 reads $doubled"
    expr {[relative_error $doubled $original] > 0.4}
} -result 1

# Rejected fits
test model-2.1 {empty lists} -body {
    fit_cubic {} {}
} -returnCodes error -match glob -result {fit_cubic: *two points*}

test model-2.2 {lists of different lengths} -body {
    fit_cubic {1e-3 2e-3 3e-3} {5e-3 1e-2}
} -returnCodes error -match glob -result {fit_cubic: 3 amplitudes but 2 responses}

test model-2.3 {responses longer than amplitudes} -body {
    fit_cubic {1e-3 2e-3} {5e-3 1e-2 1.5e-2}
} -returnCodes error -match glob -result {fit_cubic: 2 amplitudes but 3 responses}

test model-2.4 {one point} -body {
    fit_cubic {1e-3} {5e-3}
} -returnCodes error -match glob -result {fit_cubic: *two points*}

test model-2.5 {every amplitude the same} -body {
    fit_cubic {3e-3 3e-3 0.003} {1.5e-2 1.5e-2 1.5e-2}
} -returnCodes error -match glob -result {fit_cubic: every amplitude is the same*}

test model-2.6 {a zero amplitude} -body {
    fit_cubic {0 1e-3 2e-3} {0 5e-3 1e-2}
} -returnCodes error -match glob -result {fit_cubic: amplitude "0" is not a positive*}

test model-2.7 {a negative amplitude} -body {
    fit_cubic {1e-3 -2e-3} {5e-3 1e-2}
} -returnCodes error -match glob -result {fit_cubic: amplitude "-2e-3" is not a positive*}

test model-2.8 {amplitudes that are not numbers} -body {
    lmap bad {nan inf -inf volts {} 0x10 010} {
        catch {fit_cubic [list 1e-3 $bad] {5e-3 1e-2}} message
        string match "fit_cubic: amplitude \"$bad\" is not a positive finite number" $message
    }
} -result {1 1 1 1 1 1 1}

test model-2.9 {responses that are not numbers} -body {
    lmap bad {nan inf -inf volts {} 1e999} {
        catch {fit_cubic {1e-3 2e-3} [list 5e-3 $bad]} message
        string match "fit_cubic: response \"$bad\" is not a finite number" $message
    }
} -result {1 1 1 1 1 1}

test model-3.1 {the two-tone intercept matches the cubic's within 0.1 dB} -body {
    set measured [two_tone_iip3 5 -800 lower]
    set exact [peak_dbm [cubic_iip3_amplitude 5 -800]]
    puts "    a3 -800: [format %.3f $measured] dBm, exact [format %.3f $exact] dBm"
    expr {abs($measured - $exact) < 0.1}
} -result 1

test model-3.2 {doubling a3 lowers the intercept by 3.01 dB} -body {
    set original [two_tone_iip3 5 -800 lower]
    set doubled [two_tone_iip3 5 -1600 lower]
    set exact [peak_dbm [cubic_iip3_amplitude 5 -1600]]
    puts "    a3 -1600: [format %.3f $doubled] dBm, exact [format %.3f $exact] dBm,\
        shift [format %.3f [expr {$original - $doubled}]] dB"
    list [expr {abs($original - $doubled - 10 * log10(2)) < 0.1}] \
        [expr {abs($doubled - $exact) < 0.1}]
} -result {1 1}

test model-3.3 {the upper product gives the same intercept as the lower} -body {
    set lower [two_tone_iip3 5 -800 lower]
    set upper [two_tone_iip3 5 -800 upper]
    puts "    lower [format %.4f $lower] dBm, upper [format %.4f $upper] dBm"
    expr {abs($upper - $lower) < 0.01}
} -result 1

test model-3.4 {a product 40 dB down puts the intercept 20 dB above the input} -body {
    format %.6f [iip3_dbm -30 1.0 0.01]
} -result -10.000000

test model-3.5 {the intercept rises with the gap, not the other way round} -body {
    set near [iip3_dbm -30 1.0 0.1]
    set far [iip3_dbm -30 1.0 0.001]
    list [format %.6f $near] [format %.6f $far]
} -result {-20.000000 0.000000}

# Rejected intercepts
test model-4.1 {a product equal to the tone} -body {
    iip3_dbm -30 1e-2 1e-2
} -returnCodes error -match glob -result {iip3_dbm: im3 1e-2 is not below the fundamental*}

test model-4.2 {a product above the tone} -body {
    iip3_dbm -30 1e-3 1e-2
} -returnCodes error -match glob -result {iip3_dbm: im3 1e-2 is not below the fundamental*}

test model-4.3 {input levels that are not numbers} -body {
    lmap bad {nan inf -inf dBm {}} {
        catch {iip3_dbm $bad 1.0 0.01} message
        string match "iip3_dbm: input level \"$bad\" is not a finite number" $message
    }
} -result {1 1 1 1 1}

test model-4.4 {tones that are not positive numbers} -body {
    lmap bad {0 -1.0 nan inf volts {}} {
        catch {iip3_dbm -30 $bad 0.01} message
        string match "iip3_dbm: fundamental is \"$bad\", not a positive finite number" $message
    }
} -result {1 1 1 1 1 1}

test model-4.5 {products that are not positive numbers} -body {
    lmap bad {0 -0.01 nan inf volts {}} {
        catch {iip3_dbm -30 1.0 $bad} message
        string match "iip3_dbm: im3 is \"$bad\", not a positive finite number" $message
    }
} -result {1 1 1 1 1 1}

test model-5.1 {the cubic's intercept amplitude} -body {
    format %.9f [cubic_iip3_amplitude 5 -800]
} -result 0.091287093

test model-5.2 {the signs of a1 and a3 do not matter, their ratio does} -body {
    list [format %.9f [cubic_iip3_amplitude 5 800]] \
        [format %.9f [cubic_iip3_amplitude -5 -800]] \
        [format %.6f [cubic_iip3_amplitude -800 5]]
} -result {0.091287093 0.091287093 14.605935}

# Rejected cubics
test model-6.1 {a zero a3} -body {
    lmap zero {0 0.0 -0 0e3} {
        catch {cubic_iip3_amplitude 5 $zero} message
        string match "cubic_iip3_amplitude: a3 is zero*" $message
    }
} -result {1 1 1 1}

test model-6.2 {a zero a1} -body {
    cubic_iip3_amplitude 0 -800
} -returnCodes error -match glob -result {cubic_iip3_amplitude: a1 is zero*}

test model-6.3 {coefficients that are not numbers} -body {
    set results {}
    foreach bad {nan inf volts {}} {
        catch {cubic_iip3_amplitude $bad -800} message
        lappend results [string match "cubic_iip3_amplitude: a1 is \"$bad\", not a finite number" $message]
        catch {cubic_iip3_amplitude 5 $bad} message
        lappend results [string match "cubic_iip3_amplitude: a3 is \"$bad\", not a finite number" $message]
    }
    return $results
} -result {1 1 1 1 1 1 1 1}

cleanupTests

# Loop margin tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set degrees [expr {180 / acos(-1)}]

# Sweep a return ratio from 1 kHz to 100 GHz
# The command gets a frequency and gives back {magnitude phase_deg}.
proc sweep {command {perDecade 20}} {
    set freqs {}
    set re {}
    set im {}
    for {set index 0} {$index <= 8 * $perDecade} {incr index} {
        set freq [expr {1e3 * 10 ** ($index / double($perDecade))}]
        lassign [{*}$command $freq] magnitude phase
        lappend freqs $freq
        lappend re [expr {$magnitude * cos($phase / $::degrees)}]
        lappend im [expr {$magnitude * sin($phase / $::degrees)}]
    }
    list $freqs $re $im
}

# Model real poles, T = A0 / product of (1 + j f/p)
proc poles {dcGain poleFreqs freq} {
    set magnitude $dcGain
    set phase 0.0
    foreach pole $poleFreqs {
        set magnitude [expr {$magnitude / hypot(1, $freq / $pole)}]
        set phase [expr {$phase - atan($freq / $pole) * $::degrees}]
    }
    list $magnitude $phase
}

# Model a resonance, T = A0 / (1 - u^2 + j u/Q) with u = f/f0
proc resonance {dcGain quality centre freq} {
    set u [expr {$freq / $centre}]
    set real [expr {1 - $u * $u}]
    set imag [expr {$u / $quality}]
    list [expr {$dcGain / hypot($real, $imag)}] [expr {-atan2($imag, $real) * $::degrees}]
}

proc margins {command {perDecade 20}} {
    dict get [loop_margin {*}[sweep $command $perDecade]] crossings
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Check one crossing against its frequency (within 1%) and margin (within 0.2 degree)
proc crossing_ok {crossing freq margin} {
    lassign $crossing measuredFreq measuredMargin
    expr {[near $measuredFreq $freq [expr {0.01 * $freq}]] && [near $measuredMargin $margin 0.2]}
}

test loop-1.1 {first-order loop, 40 dB with its pole at 1 kHz} -body {
    set crossings [margins {poles 100 {1e3}}]
    set ratio [expr {sqrt(100 ** 2 - 1)}]
    puts "    crossings: $crossings"
    list [llength $crossings] [crossing_ok [lindex $crossings 0] [expr {1e3 * $ratio}] [expr {180 - atan($ratio) * $degrees}]]
} -result {1 1}

test loop-1.2 {second-order loop, 60 dB with poles at 1 kHz and 1 MHz} -body {
    # Solve |T| = 1 as a quadratic in f^2
    set a [expr {1.0 / (1e3 * 1e6) ** 2}]
    set b [expr {1.0 / 1e3 ** 2 + 1.0 / 1e6 ** 2}]
    set c [expr {1 - 1000.0 ** 2}]
    set freq [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($freq / 1e3) + atan($freq / 1e6)) * $degrees}]
    set crossings [margins {poles 1000 {1e3 1e6}}]
    puts "    crossings: $crossings, exact [format %.5g $freq] Hz at [format %.3f $margin] degrees"
    list [llength $crossings] [crossing_ok [lindex $crossings 0] $freq $margin]
} -result {1 1}

test loop-1.3 {third-order loop past -180 degrees reads a negative margin} -body {
    set ratio [expr {sqrt(10 ** (2 / 3.0) - 1)}]
    set crossings [margins {poles 10 {1e6 1e6 1e6}}]
    puts "    crossings: $crossings"
    list [llength $crossings] [crossing_ok [lindex $crossings 0] [expr {1e6 * $ratio}] [expr {180 - 3 * atan($ratio) * $degrees}]]
} -result {1 1}

# The phase of a Q of 5 turns too fast for 20 points a decade, so these sweeps use 100.
test loop-1.4 {a resonance that rises through 1 and falls back gives two crossings} -body {
    # Solve (1 - y)^2 + y/Q^2 = A0^2 for y = u^2 with A0 = 0.5 and Q = 5
    set b [expr {2 - 1 / 25.0}]
    set c [expr {1 - 0.25}]
    set expected {}
    foreach sign {-1 1} {
        set u [expr {sqrt(($b + $sign * sqrt($b * $b - 4 * $c)) / 2)}]
        lappend expected [expr {1e8 * $u}] [expr {180 - atan2($u / 5, 1 - $u * $u) * $degrees}]
    }
    set crossings [margins {resonance 0.5 5 1e8} 100]
    puts "    crossings: $crossings"
    list [llength $crossings] \
        [crossing_ok [lindex $crossings 0] {*}[lrange $expected 0 1]] \
        [crossing_ok [lindex $crossings 1] {*}[lrange $expected 2 3]]
} -result {2 1 1}

# Model a loop that is AC-coupled, T = A0 (j f/z) / ((1 + j f/z) (1 + j f/p))
proc coupled {dcGain zero pole freq} {
    set magnitude [expr {$dcGain * ($freq / $zero) / (hypot(1, $freq / $zero) * hypot(1, $freq / $pole))}]
    set phase [expr {(90 - atan($freq / $zero) * $::degrees) - atan($freq / $pole) * $::degrees}]
    list $magnitude $phase
}

test loop-1.7 {a rising crossing in phase lead is measured to +180 degrees} -body {
    # A0 = 10 with the zero at 1 MHz and the pole at 1 GHz: |T| rises through 1 near
    # 100 kHz with about 84 degrees of lead and falls through 1 again near 10 GHz
    set crossings [margins {coupled 10 1e6 1e9} 100]
    puts "    crossings: $crossings"
    set first [lindex $crossings 0]
    set u [expr {1 / sqrt(99.0)}]
    set lead [expr {(90 - atan($u) * $degrees) - atan($u * 1e6 / 1e9) * $degrees}]
    list [llength $crossings] [crossing_ok $first [expr {1e6 * $u}] [expr {180 - $lead}]] \
        [expr {[lindex [lindex $crossings 1] 1] > 90}]
} -result {2 1 1}

test loop-1.5 {a loop that never reaches 1 has no crossings and gives its peak} -body {
    set result [loop_margin {*}[sweep {poles 0.74 {1e9}}]]
    list [dict get $result crossings] [format %.4f [dict get $result peak_mag]]
} -result {{} 0.7400}

test loop-1.6 {the peak of a resonance below 1} -body {
    set peak [dict get [loop_margin {*}[sweep {resonance 0.1 5 1e8} 100]] peak_mag]
    near $peak [expr {0.1 * 5 / sqrt(1 - 1 / 100.0)}] 0.005
} -result 1

# Least margin over loops
proc least_margin {loops} {
    set all {}
    foreach loop $loops {
        foreach crossing [margins $loop] {
            lappend all [lindex $crossing 1]
        }
    }
    worst min $all
}

test loop-2.1 {the least margin of two loops, in both orders} -body {
    set first {poles 100 {1e3}}
    set second {poles 1000 {1e3 1e6}}
    set forward [least_margin [list $first $second]]
    set backward [least_margin [list $second $first]]
    list [expr {$forward == $backward}] [expr {$forward < 60}]
} -result {1 1}

test loop-2.2 {the least margin over both crossings of one loop, in both orders} -body {
    set pair [lmap crossing [margins {resonance 0.5 5 1e8} 100] {lindex $crossing 1}]
    list [near [worst min $pair] 28.67 0.2] [near [worst min [lreverse $pair]] 28.67 0.2]
} -result {1 1}

# Rejected input
test loop-3.1 {lists of different lengths} -body {
    loop_margin {1 2 3} {1 1 1} {0 0}
} -returnCodes error -match glob -result {*3 frequencies*2 imaginary*}

test loop-3.2 {a single frequency} -body {
    loop_margin {1e3} {10} {0}
} -returnCodes error -match glob -result {*at least two*}

test loop-3.3 {frequencies that do not increase} -body {
    loop_margin {1e3 1e4 1e4 1e5} {10 5 5 1} {0 -1 -1 -2}
} -returnCodes error -match glob -result {*not increasing*}

test loop-3.4 {a part that is not a number} -body {
    loop_margin {1e3 1e4 1e5} {10 5 1} {0 -1 nan}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

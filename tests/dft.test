# Tone and gain tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set pi [expr {acos(-1)}]
set ifFreq 10.7e6

# Sample a sum of cosines given as {amplitude freq phase_deg} triples
proc tones {times components} {
    lmap time $times {
        set value 0.0
        foreach {amplitude freq phase} $components {
            set value [expr {$value + $amplitude * cos(2 * $::pi * $freq * $time + $phase * $::pi / 180)}]
        }
        set value
    }
}

# Space samples evenly from start to stop
proc uniform_times {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

# Draw steps between 0.2 and 1.8 times the mean, with a fixed seed
proc random_times {start stop mean seed} {
    expr {srand($seed)}
    set times [list $start]
    set time $start
    while {$time < $stop} {
        set time [expr {$time + $mean * (0.2 + 1.6 * rand())}]
        lappend times $time
    }
    return $times
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Single tone
set t0 2.0e-6
set t1 [expr {$t0 + 13 / $ifFreq}]
set uniform [uniform_times 1.9e-6 3.4e-6 1e-9]
set nonuniform [random_times 1.9e-6 3.4e-6 1e-9 7]

test dft-1.1 {a 0.5 V tone on 1 V of DC reads 0.5 V and its phase, uniform steps} -body {
    set values [tones $uniform [list 1.0 0 0 0.5 $ifFreq 30]]
    lassign [dft_bin $uniform $values $ifFreq $t0 $t1] amplitude phase
    list [near $amplitude 0.5 1e-4] [near $phase 30 0.05]
} -result {1 1}

test dft-1.2 {a sine of peak A reads A at -90 degrees, non-uniform steps} -body {
    set values [lmap time $nonuniform {expr {0.25 * sin(2 * $pi * $ifFreq * $time)}}]
    lassign [dft_bin $nonuniform $values $ifFreq $t0 $t1] amplitude phase
    list [near $amplitude 0.25 2.5e-4] [near $phase -90 0.1]
} -result {1 1}

test dft-1.3 {window edges between samples are interpolated} -body {
    set coarse [uniform_times 0 1e-6 7e-9]
    set values [tones $coarse [list 2.0 $ifFreq 0]]
    set start 0.1234e-6
    lassign [dft_bin $coarse $values $ifFreq $start [expr {$start + 8 / $ifFreq}]] amplitude
    near $amplitude 2.0 2e-3
} -result 1

test dft-1.4 {a tone at another bin reads near zero} -body {
    set values [tones $uniform [list 1.0 [expr {2 * $ifFreq}] 0]]
    lassign [dft_bin $uniform $values $ifFreq $t0 $t1] amplitude
    expr {$amplitude < 1e-4}
} -result 1

# Gain from two tones
test dft-2.1 {21.8 dB of gain and 40 degrees of lag through dft_bin and gain_db} -body {
    set input [tones $nonuniform [list 0.632e-3 $ifFreq 10]]
    set output [tones $nonuniform [list [expr {0.632e-3 * 10 ** (21.8 / 20)}] $ifFreq -30]]
    lassign [dft_bin $nonuniform $input $ifFreq $t0 $t1] inAmplitude inPhase
    lassign [dft_bin $nonuniform $output $ifFreq $t0 $t1] outAmplitude outPhase
    list [near [gain_db $outAmplitude $inAmplitude] 21.8 0.01] [near [expr {$outPhase - $inPhase}] -40 0.1]
} -result {1 1}

test dft-2.2 {gain_db keeps its sign when the arguments are swapped} -body {
    list [format %.4f [gain_db 2.0 1.0]] [format %.4f [gain_db 1.0 2.0]] [format %.4f [gain_db 0.1 1.0]]
} -result {6.0206 -6.0206 -20.0000}

# IF under LO and RF feedthrough
set ifAmplitude 2.5e-3
set mixture [list $ifAmplitude $ifFreq 20 \
    [expr {30 * $ifAmplitude}] 210.7e6 75 \
    [expr {30 * $ifAmplitude}] 200e6 -140]
set fine [uniform_times 3.0e-6 4.3e-6 10e-12]
set fineValues [tones $fine $mixture]

# Read the IF over a window of whole IF periods starting at 3.05 us
proc if_error {periods} {
    set stop [expr {3.05e-6 + $periods / $::ifFreq}]
    lassign [dft_bin $::fine $::fineValues $::ifFreq 3.05e-6 $stop] amplitude
    expr {abs([gain_db $amplitude $::ifAmplitude])}
}

test dft-3.1 {a 13 period window reads the IF within 0.05 dB under a 30 times larger LO} -body {
    expr {[if_error 13] < 0.05}
} -result 1

test dft-3.2 {an 8 period window leaks the LO into the IF bin} -body {
    set error13 [if_error 13]
    set error8 [if_error 8]
    puts "    IF error: [format %.4f $error13] dB over 13 periods, [format %.3f $error8] dB over 8"
    expr {$error8 > 0.2 && $error8 > 10 * $error13}
} -result 1

test dft-3.3 {the 13 period window holds 0.05 dB with non-uniform steps} -body {
    set times [random_times 3.0e-6 4.3e-6 20e-12 3]
    set values [tones $times $mixture]
    lassign [dft_bin $times $values $ifFreq 3.05e-6 [expr {3.05e-6 + 13 / $ifFreq}]] amplitude
    expr {abs([gain_db $amplitude $ifAmplitude]) < 0.05}
} -result 1

# Rejected input
test dft-4.1 {a window that ends before it starts} -body {
    dft_bin $uniform [tones $uniform {1 1e7 0}] $ifFreq 3e-6 2e-6
} -returnCodes error -match glob -result {*not after its start*}

test dft-4.2 {a window that starts before the data} -body {
    dft_bin $uniform [tones $uniform {1 1e7 0}] $ifFreq 1.0e-6 2.0e-6
} -returnCodes error -match glob -result {*outside the data*}

test dft-4.3 {a window that ends after the data} -body {
    dft_bin $uniform [tones $uniform {1 1e7 0}] $ifFreq 3.0e-6 3.5e-6
} -returnCodes error -match glob -result {*outside the data*}

test dft-4.4 {lists of different lengths} -body {
    dft_bin {0 1 2 3} {0 1 2} 0.5 0 3
} -returnCodes error -match glob -result {*4 times but 3 values*}

test dft-4.5 {times that step back} -body {
    dft_bin {0 1 3 2 4} {0 1 0 1 0} 0.5 0 4
} -returnCodes error -match glob -result {*times not increasing*}

test dft-4.6 {a value that is not a number} -body {
    dft_bin {0 1 2 3} {0 1 x 1} 0.5 0 3
} -returnCodes error -match glob -result {*not a finite number*}

test dft-4.7 {gain_db of a zero, negative or missing amplitude} -body {
    lmap pair {{0 1} {1 -2} {1 abc} {{} 1}} {
        catch {gain_db {*}$pair}
    }
} -result {1 1 1 1}

cleanupTests

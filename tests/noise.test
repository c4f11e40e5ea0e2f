# Noise figure tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set boltzmann 1.380649e-23

# Compute the output noise of a 50 ohm source into a 50 ohm load at temp_c
# Each resistor puts 4kTR through the halving divider, so kTR apiece at the output.
proc matched_pair {temp_c} {
    set part [expr {$::boltzmann * ($temp_c + 273.15) * 50}]
    list [expr {2 * $part}] $part
}

proc pair_nf {temp_c} {
    lassign [matched_pair $temp_c] total source
    format %.3f [noise_figure_db $total $source $temp_c]
}

test noise-1.1 {a matched 50 ohm pair at 70 C reads 3.39 dB} -body {
    pair_nf 70
} -result 3.391

test noise-1.2 {a matched 50 ohm pair at 27 C} -body {
    pair_nf 27
} -result 3.086

test noise-1.3 {a matched 50 ohm pair at -20 C} -body {
    pair_nf -20
} -result 2.725

test noise-1.4 {a noiseless network reads 0 dB at any temperature} -body {
    lmap temp_c {-20 27 70} {
        format %.6f [noise_figure_db 3.2e-17 3.2e-17 $temp_c]
    }
} -result {0.000000 0.000000 0.000000}

test noise-1.5 {the source part alone is rescaled, not the total} -body {
    format %.4f [noise_figure_db 4.0 1.0 16.85]
} -result 6.0206

# Rejected input
test noise-2.1 {total below the source part, as with swapped arguments} -body {
    noise_figure_db 1e-17 2e-17 27
} -returnCodes error -match glob -result {*below the source*}

test noise-2.2 {a source part of zero} -body {
    noise_figure_db 1e-17 0 27
} -returnCodes error -match glob -result {*not positive*}

test noise-2.3 {a temperature at absolute zero} -body {
    noise_figure_db 2e-17 1e-17 -273.15
} -returnCodes error -match glob -result {*absolute zero*}

test noise-2.4 {a density that is not a number} -body {
    noise_figure_db inf 1e-17 27
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

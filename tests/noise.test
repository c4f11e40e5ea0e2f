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

# Device totals of a noise print
set casesDir [file join [file dirname [file normalize [info script]]] cases]
set noisePrint [file join $casesDir noise_print.txt]
set scratchFiles {}

proc printVariant {name edit} {
    set channel [open $::noisePrint r]
    set text [read $channel]
    close $channel
    set text [uplevel 1 [list apply [list text $edit] $text]]
    set channel [file tempfile path $name]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratchFiles $path
    return $path
}

test noise-3.1 {each device total is kept and squared, its parts are not} -body {
    set totals [dict get [read_noise $noisePrint] totals]
    lmap name [lsort [dict keys $totals]] {
        format "%s %.3g" $name [dict get $totals $name]
    }
} -result {{d.xif.xesdn.diodevss_2kv 9e-18} {n.xtop.xlna.xmp1.sg13_hv_pmos 1.6e-17} {n.xtop.xlna.xrf1.nr1 1.44e-16} {rsrc 2.5e-17}}

test noise-3.2 {the output density and frequency are returned} -body {
    set noise [read_noise $noisePrint]
    format "%.4g %.6g" [dict get $noise frequency] [dict get $noise onoise]
} -result {2e+08 1.39284e-08}

test noise-3.3 {totals that fall short of the output noise} -body {
    read_noise [printVariant short.txt {string map {"onoise_rsrc = 5.0" "onoise_rsrc = 4.0"} $text}]
} -returnCodes error -match glob -result {*add up to 0.95*}

test noise-3.4 {a device total printed twice} -body {
    read_noise [printVariant twice.txt {
        string map {"onoise_rsrc = 5.0000000000e-09" "onoise_rsrc = 5.0000000000e-09\nonoise_rsrc = 5.0000000000e-09"} $text
    }]
} -returnCodes error -match glob -result {*total onoise_rsrc twice*}

test noise-3.5 {a garbled density} -body {
    read_noise [printVariant garbled.txt {string map {"1.2000000000e-08" "1.2000000000e-0x"} $text}]
} -returnCodes error -match glob -result {*line 10 is not*}

test noise-3.6 {no output density} -body {
    read_noise [printVariant nospectrum.txt {regsub -line {^onoise_spectrum.*$} $text ""}]
} -returnCodes error -match glob -result {*no onoise_spectrum*}

test noise-3.7 {an empty print} -body {
    read_noise [file join $casesDir empty.txt]
} -returnCodes error -match glob -result {*no frequency*}

test noise-3.8 {a missing file} -body {
    read_noise [file join $casesDir no_such_print.txt]
} -returnCodes error -match glob -result {read_noise: couldn't open*}

# Device instance of a noise source
set containers {xrf xtop xtop.xlna xtop.xmixer}

test noise-4.1 {a device inside a kit cell is named by its instance} -body {
    noise_device n.xtop.xlna.xrf1.nr1 $containers
} -result xtop.xlna.xrf1

test noise-4.2 {an extracted device keeps its own name} -body {
    noise_device n.xtop.xlna.x0.nr1 $containers
} -result xtop.xlna.x0

test noise-4.3 {a bench part in a port subcircuit} -body {
    noise_device r.xrf.rcoil $containers
} -result xrf.rcoil

test noise-4.4 {a top-level resistor, which has no type letter in its name} -body {
    noise_device rsrc $containers
} -result rsrc

test noise-4.5 {a device in a subcircuit that is not listed stops at that instance} -body {
    noise_device d.xif.xesdn.diodevss_2kv $containers
} -result xif

file delete {*}$scratchFiles
cleanupTests

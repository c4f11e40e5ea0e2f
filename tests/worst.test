# Worst-case pick tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

test worst-1.1 {least phase margin, in both orders} -body {
    list [worst min {62.5 48.1}] [worst min {48.1 62.5}]
} -result {48.1 48.1}

test worst-1.2 {longest settling, in both orders} -body {
    list [worst max {1.2e-6 3.4e-6 2.2e-6}] [worst max {3.4e-6 2.2e-6 1.2e-6}]
} -result {3.4e-6 3.4e-6}

test worst-1.3 {highest Vce, in both orders} -body {
    list [worst max {1.31 1.38}] [worst max {1.38 1.31}]
} -result {1.38 1.38}

test worst-1.4 {negative values keep their sign} -body {
    list [worst min {-3.0 -7.5 2.0}] [worst max {-3.0 -7.5 -2.0}]
} -result {-7.5 -2.0}

test worst-1.5 {a single value is its own worst} -body {
    list [worst min {5}] [worst max {5}]
} -result {5 5}

# Rejected input
test worst-2.1 {an empty list} -body {
    worst min {}
} -returnCodes error -match glob -result {*no values*}

test worst-2.2 {a value that is not a number} -body {
    worst max {1.2 failed 0.8}
} -returnCodes error -match glob -result {*not a finite number*}

test worst-2.3 {an unknown mode} -body {
    worst least {1 2}
} -returnCodes error -match glob -result {*not min or max*}

test worst-2.4 {a value with a leading zero, which Tcl reads as octal} -body {
    worst min {9 010}
} -returnCodes error -match glob -result {*"010", which is not a finite number*}

cleanupTests

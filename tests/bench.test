# Average, figure reader and return ratio tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set casesDir [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Build a supply current: DC plus an LO-rate ripple, on uneven steps
proc rippleCurrent {dc ripple} {
    set times {}
    set values {}
    set time 0.0
    set step 0
    while {$time < 3e-6} {
        lappend times $time
        lappend values [expr {$dc + $ripple * sin(2 * acos(-1) * 210.7e6 * $time)}]
        set time [expr {$time + (($step % 3) + 1) * 15e-12}]
        incr step
    }
    return [list $times $values]
}

test average-1.1 {the mean of DC plus ripple over 13 IF periods is the DC} -body {
    lassign [rippleCurrent 1.1e-3 0.2e-3] times values
    near [average $times $values 1e-6 [expr {1e-6 + 13 / 10.7e6}]] 1.1e-3 1e-7
} -result 1

test average-1.2 {a ramp averages to its midpoint, edges interpolated} -body {
    near [average {0 1 2 3 4} {0 10 20 30 40} 0.5 3.5] 20.0 1e-9
} -result 1

test average-1.3 {a window half the length halves nothing} -body {
    list [near [average {0 1 2} {2 2 2} 0.25 1.75] 2.0 1e-12] \
        [near [average {0 1 2} {4 4 4} 0 2] 4.0 1e-12]
} -result {1 1}

test average-2.1 {a window outside the data is refused} -body {
    average {0 1 2} {1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {*outside the data*}

test average-2.2 {a reversed window is refused} -body {
    average {0 1 2} {1 1 1} 1.5 0.5
} -returnCodes error -match glob -result {*not after its start*}

test average-2.3 {a garbled value is refused} -body {
    average {0 1 2} {1 nan 1} 0 2
} -returnCodes error -match glob -result {*not a finite number*}

test moving-1.1 {ripple over one LO period averages out to the DC} -body {
    lassign [rippleCurrent 1.1e-3 0.2e-3] times values
    lassign [moving_average $times $values [expr {1 / 210.7e6}]] outTimes means
    list [near [worst min $means] 1.1e-3 2e-7] [near [worst max $means] 1.1e-3 2e-7] \
        [expr {[lindex $outTimes 0] >= 1 / 210.7e6}]
} -result {1 1 1}

test moving-1.2 {a step becomes a ramp one window long} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 0.01}]
        lappend times $time
        lappend values [expr {$time < 2.0 ? 0.0 : 1.0}]
    }
    lassign [moving_average $times $values 1.0] outTimes means
    set atHalf [lindex $means [lsearch -real $outTimes 2.5]]
    set late [lindex $means [lsearch -real $outTimes 3.5]]
    set early [lindex $means [lsearch -real $outTimes 1.5]]
    list [near $atHalf 0.5 0.01] [near $late 1.0 1e-9] [near $early 0.0 1e-9]
} -result {1 1 1}

test moving-2.1 {data shorter than one window fail} -body {
    moving_average {0 1 2} {1 1 1} 5
} -returnCodes error -match glob -result {*shorter than one window*}

test moving-2.2 {a negative width fails} -body {
    moving_average {0 1 2} {1 1 1} -1
} -returnCodes error -match glob -result {*not positive*}

test figures-1.1 {ngspice print output is read by name} -body {
    set figures [read_figures [file join $casesDir figures_vce.txt]]
    list [dict size $figures] [dict get $figures vce_mixer_q3] [worst max [dict values $figures]]
} -result {3 1.2367726430e+00 1.2367726430e+00}

test figures-2.1 {a missing file fails} -body {
    read_figures [file join $casesDir no_such_file.txt]
} -returnCodes error -match glob -result {*read_figures*}

test figures-2.2 {an empty file fails} -body {
    read_figures [file join $casesDir empty.txt]
} -returnCodes error -match glob -result {*holds no figures*}

test figures-2.3 {a garbled line fails} -body {
    read_figures [file join $casesDir figures_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not*}

test figures-2.4 {a truncated line fails} -body {
    read_figures [file join $casesDir figures_truncated.txt]
} -returnCodes error -match glob -result {*line 3 is not*}

# Loop model: return side G v + Z_out, forward side Z_in, with
# G = -5+1j, Z_out = 300+50j, Z_in = 1000-200j, so T = -G Z_in/(Z_in+Z_out)
set v1 {0.15609872706627623 0.022231518556146534}
set i1 {-0.00014581963784139127 -5.139544612442479e-05}
set v2 {45.718042192075536 14.474391920157771}
set i2 {0.9588238809538039 -0.022709615729397}

test tian-1.1 {a known loop gives its return ratio} -body {
    lassign [tian_return_ratio \
        [lindex $v1 0] [lindex $v1 1] [lindex $i1 0] [lindex $i1 1] \
        [lindex $v2 0] [lindex $v2 1] [lindex $i2 0] [lindex $i2 1]] re im
    list [near [lindex $re 0] 3.8189781021897806 1e-9] [near [lindex $im 0] -1.097810218978102 1e-9]
} -result {1 1}

test tian-1.2 {a reversed current probe gives another answer} -body {
    lassign [tian_return_ratio \
        [lindex $v1 0] [lindex $v1 1] [expr {-[lindex $i1 0]}] [expr {-[lindex $i1 1]}] \
        [lindex $v2 0] [lindex $v2 1] [expr {-[lindex $i2 0]}] [expr {-[lindex $i2 1]}]] re im
    near [lindex $re 0] 3.8189781021897806 0.5
} -result 0

test tian-1.3 {a resistive loop of gain 4 reads 4 with zero phase} -body {
    # G = -4, Z_out = 0, Z_in = 1000
    set delta 5.0
    lassign [tian_return_ratio [expr {1 / $delta}] 0 [expr {-1 / (1000 * $delta)}] 0 \
        0 0 1.0 0] re im
    list [near [lindex $re 0] 4.0 1e-9] [near [lindex $im 0] 0.0 1e-9]
} -result {1 1}

test tian-2.1 {lists of unequal length fail} -body {
    tian_return_ratio {1 2} {0 0} {1 2} {0 0} {1 2} {0 0} {1 2} {0}
} -returnCodes error -match glob -result {*differ in length*}

test tian-2.2 {a garbled probe value fails} -body {
    tian_return_ratio {1} {0} {x} {0} {1} {0} {1} {0}
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests

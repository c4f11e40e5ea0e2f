# Settling time tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

# Sample every 2 ns from 0 to 5 us
set times {}
for {set index 0} {$index <= 2500} {incr index} {
    lappend times [expr {$index * 2e-9}]
}

# Approach final from start after t_ref, with tau = 0.3 us
proc approach {start final tRef} {
    lmap time $::times {
        if {$time <= $tRef} {
            set start
        } else {
            expr {$final + ($start - $final) * exp(-($time - $tRef) / 0.3e-6)}
        }
    }
}

# Sample a piecewise-linear waveform given as time value pairs
proc pwl {corners} {
    lmap time $::times {
        set value [lindex $corners end]
        for {set index 2} {$index < [llength $corners]} {incr index 2} {
            lassign [lrange $corners $index-2 $index+1] time0 value0 time1 value1
            if {$time <= $time1} {
                set value [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
                break
            }
        }
        set value
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Expect the 2% band tau ln(50) after the step
set expected [expr {0.3e-6 * log(50)}]

test settle-1.1 {rising exponential reaches the 2% band after tau ln 50} -body {
    set value [settle_time $times [approach 0.0 1.2 1e-6] 1.2 0.02 1e-6]
    puts "    [format %.4f [expr {$value * 1e6}]] us, exact [format %.4f [expr {$expected * 1e6}]] us"
    near $value $expected [expr {0.002 * $expected}]
} -result 1

test settle-1.2 {falling exponential leaves through the upper edge} -body {
    near [settle_time $times [approach 2.0 1.2 1e-6] 1.2 0.04 1e-6] \
        [expr {0.3e-6 * log(0.8 / (0.04 * 1.2))}] 1e-9
} -result 1

test settle-1.3 {a negative settled value uses the size of the value for its band} -body {
    near [settle_time $times [approach 0.0 -0.8 1e-6] -0.8 0.02 1e-6] $expected 1e-9
} -result 1

test settle-1.4 {a bump out of the band after the first entry counts from its return} -body {
    # Enters at 0.98 us, leaves at 2.033 us and returns at 2.1667 us
    set values [pwl {0 0.0 1e-6 1.0 2e-6 1.0 2.1e-6 1.06 2.2e-6 1.0 5e-6 1.0}]
    near [settle_time $times $values 1.0 0.02 0.0] 2.16667e-6 1e-10
} -result 1

test settle-1.5 {a dip below the band counts as well} -body {
    set values [pwl {0 0.0 1e-6 1.0 3e-6 1.0 3.1e-6 0.94 3.2e-6 1.0 5e-6 1.0}]
    near [settle_time $times $values 1.0 0.02 0.5e-6] [expr {3.16667e-6 - 0.5e-6}] 1e-10
} -result 1

test settle-1.6 {ringing that never settles reads the whole record after t_ref} -body {
    set values [lmap time $times {expr {1.0 + 0.1 * cos(2 * acos(-1) * 4e6 * $time)}}]
    near [settle_time $times $values 1.0 0.02 1e-6] 4e-6 1e-12
} -result 1

test settle-1.7 {a waveform still outside at the last sample fails by the whole record} -body {
    set values [approach 0.0 1.0 4.5e-6]
    near [settle_time $times $values 1.0 0.02 2e-6] 3e-6 1e-12
} -result 1

test settle-1.8 {a waveform that never leaves the band after t_ref reads 0} -body {
    list [settle_time $times [lrepeat [llength $times] 1.01] 1.0 0.02 0.0] \
        [settle_time $times [approach 0.0 1.0 0.1e-6] 1.0 0.02 4e-6]
} -result {0.0 0.0}

test settle-1.9 {an entry just after t_ref counts, one just before it reads 0} -body {
    set values [pwl {0 0.0 1e-6 1.0 5e-6 1.0}]
    list [near [settle_time $times $values 1.0 0.02 0.97e-6] 0.01e-6 1e-12] \
        [settle_time $times $values 1.0 0.02 0.99e-6]
} -result {1 0.0}

# Rejected input
test settle-2.1 {a tolerance of zero or below} -body {
    list [catch {settle_time {0 1 2} {0 1 1} 1.0 0 0}] [catch {settle_time {0 1 2} {0 1 1} 1.0 -0.02 0}]
} -result {1 1}

test settle-2.2 {a settled value of zero} -body {
    settle_time {0 1 2} {1 0 0} 0.0 0.02 0
} -returnCodes error -match glob -result {*settled value of 0*}

test settle-2.3 {empty lists} -body {
    settle_time {} {} 1.0 0.02 0
} -returnCodes error -match glob -result {*no samples*}

test settle-2.4 {lists of different lengths} -body {
    settle_time {0 1 2} {0 1} 1.0 0.02 0
} -returnCodes error -match glob -result {*3 times but 2 values*}

test settle-2.5 {a reference time after the last sample} -body {
    settle_time {0 1 2} {0 1 1} 1.0 0.02 3
} -returnCodes error -match glob -result {*after the last sample*}

cleanupTests

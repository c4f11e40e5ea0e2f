# Bench post-processing setup

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root meas]
package require emelmeas

namespace eval bench {
    variable ifFreq 10.7e6
    variable window [expr {13 / 10.7e6}]
    variable emfSmall 0.63246e-3
}

# Read a data file that the deck wrote in its run folder
proc bench::data {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [emelmeas::read_wrdata [file join $::env(SIGNOFF_DIR) $name]]
}

# Print a figure in the form the sign-off reads
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Return the IF amplitude across the load over one window
proc bench::ifAmplitude {data t0} {
    variable ifFreq
    variable window
    set times [dict get $data time]
    set load [dict get $data v(load)]
    return [lindex [emelmeas::dft_bin $times $load $ifFreq $t0 [expr {$t0 + $window}]] 0]
}

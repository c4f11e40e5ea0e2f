# LNA noise breakdown

source [file join [file dirname [info script]] common.tcl]

# Subcircuit instances that hold devices; anything below a device is the kit's
set containers {xrf xlo xif xtop xtop.xbias xtop.xlna xtop.xmixer xtop.xlobuf}
set frequency 200e6
set listFloor 0.001

proc addTo {dictName key value} {
    upvar 1 $dictName table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# Check the kit and the simulator
if {![info exists ::env(PDK_ROOT)]} {
    error "noise_breakdown: PDK_ROOT is not set"
}
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file isfile $spiceinit]} {
    error "noise_breakdown: the kit's $spiceinit is missing"
}
if {[auto_execok ngspice] eq ""} {
    error "noise_breakdown: ngspice is not on the PATH"
}
set deck [file join $root benches noise_breakdown.sp]
if {![file isfile $deck]} {
    error "noise_breakdown: $deck is missing"
}

# Read the deck's temperature for the 290 K source reference
set temps [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} [bench::readFile $deck]]
if {[llength $temps] != 2 || ![string is double -strict [lindex $temps 1]]} {
    error "noise_breakdown: $deck needs exactly one .temp line with a number"
}
set temp [lindex $temps 1]

# Start from an empty run folder, with the kit's start-up file beside the run
set runDir [file join $root build noise_breakdown]
file delete -force $runDir
file mkdir $runDir
file copy $spiceinit $runDir
set ::env(PDK) ihp-sg13g2

puts "noise_breakdown: running ngspice in $runDir"
set log [file join $runDir ngspice.log]
cd $runDir
if {[catch {exec ngspice -b $deck >& $log} message]} {
    error "noise_breakdown: ngspice failed, see $log: $message"
}
set errors [regexp -all -inline -line {^.*(?:[Ee]rror|interrupted).*$} [bench::readFile $log]]
if {[llength $errors]} {
    error "noise_breakdown: ngspice reported [lindex $errors 0] (see $log)"
}

# Report the input resistance and LNA gain as the nf bench does
set match [emelmeas::read_figures [file join $runDir noise_breakdown_ac.txt]]
foreach name {rin_ohm lna_gain_db} {
    if {![dict exists $match $name]} {
        error "noise_breakdown: noise_breakdown_ac.txt has no $name"
    }
    bench::figure $name [dict get $match $name]
}

# Read each device's total
set noise [emelmeas::read_noise [file join $runDir noise_breakdown.txt]]
if {abs([dict get $noise frequency] / $frequency - 1) > 1e-6} {
    error "noise_breakdown: the noise run is at [dict get $noise frequency] Hz, not $frequency"
}
set totals [dict get $noise totals]
if {![dict exists $totals rsrc]} {
    error "noise_breakdown: the noise run has no rsrc"
}

# Name each contribution by its device instance
set shares [dict create]
set reference [expr {[dict get $totals rsrc] * 290.0 / ($temp + 273.15)}]
dict for {name power} $totals {
    addTo shares [emelmeas::noise_device $name $containers] [expr {$power / $reference}]
}
dict unset shares rsrc

# Gather the units of one transistor (xq2a to xq2t into xq2)
set groups [dict create]
set units [dict create]
dict for {device share} $shares {
    if {[regexp {^(.*\.x[a-z]+[0-9]+)[a-z]$} $device -> group]} {
        set device $group
    }
    dict incr units $device
    addTo groups $device $share
}

# Sum the LNA stages, by the digit of each name, and the mixer
set stages [dict create first 0.0 second 0.0 mixer 0.0]
dict for {device share} $groups {
    if {[string match xtop.xmixer.* $device]} {
        addTo stages mixer $share
    }
    if {![string match xtop.xlna.* $device]} {
        continue
    }
    set leaf [lindex [split $device .] end]
    if {[regexp {^x[a-z]+1$} $leaf]} {
        addTo stages first $share
    } elseif {[regexp {^x[a-z]+2$} $leaf]} {
        addTo stages second $share
    } elseif {![regexp {^xw[a-z0-9]+$} $leaf]} {
        error "noise_breakdown: $device belongs to neither LNA stage"
    }
}

# Print the sorted list
puts [format "noise_breakdown: share of the source's own noise (290 K) at %.0f MHz, %s C" \
    [expr {$frequency / 1e6}] $temp]
set rest 0.0
set restCount 0
foreach {device share} [lsort -stride 2 -index 1 -real -decreasing $groups] {
    if {$share < $listFloor} {
        set rest [expr {$rest + $share}]
        incr restCount
        continue
    }
    set count [dict get $units $device]
    set label [expr {$count > 1 ? "$device ($count units)" : $device}]
    puts [format "  %-36s %7.4f" $label $share]
}
puts [format "  %-36s %7.4f" "$restCount devices below $listFloor" $rest]

# Report the stage totals and the noise figure
bench::figure lna_stage1_share [dict get $stages first]
bench::figure lna_stage2_share [dict get $stages second]
bench::figure mixer_share [dict get $stages mixer]
bench::figure lna_nf_db [emelmeas::noise_figure_db [expr {[dict get $noise onoise] ** 2}] [dict get $totals rsrc] $temp]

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

proc readFile {path} {
    if {[catch {open $path r} channel]} {
        error "noise_breakdown: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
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
set temps [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} [readFile $deck]]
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
set errors [regexp -all -inline -line {^.*(?:[Ee]rror|interrupted).*$} [readFile $log]]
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

# Read every printed noise vector
# Part names can hold spaces (r3_cmc), and PSP prints two flicker terms under
# one name, so a repeated name is allowed for a part but never for a total.
set path [file join $runDir noise_breakdown.txt]
set densities [dict create]
set repeated {}
set number 0
foreach line [split [readFile $path] \n] {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^\s*(\S.*?)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![string is double -strict $value]
            || !(abs($value) < Inf)} {
        error "noise_breakdown: $path line $number is not \"name = number\": $line"
    }
    if {[dict exists $densities $name]} {
        lappend repeated $name
    }
    dict set densities $name $value
}
foreach name {frequency onoise_spectrum onoise_rsrc} {
    if {![dict exists $densities $name]} {
        error "noise_breakdown: $path has no $name"
    }
}
if {abs([dict get $densities frequency] / $frequency - 1) > 1e-6} {
    error "noise_breakdown: $path is at [dict get $densities frequency] Hz, not $frequency"
}

# Keep each device's total
# A part's name is its device's name followed by _ and the part.
set totals [dict create]
dict for {name value} $densities {
    if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
        continue
    }
    set part 0
    foreach index [lsearch -all [split $name ""] _] {
        if {$index > 6 && [dict exists $densities [string range $name 0 $index-1]]} {
            set part 1
            break
        }
    }
    if {$part} {
        continue
    }
    if {$name in $repeated} {
        error "noise_breakdown: $path prints the device total $name twice"
    }
    dict set totals [string range $name 7 end] [expr {$value ** 2}]
}

# Check that the totals add up to the output noise
set output [expr {[dict get $densities onoise_spectrum] ** 2}]
set sum [tcl::mathop::+ {*}[dict values $totals]]
if {abs($sum / $output - 1) > 0.005} {
    error [format "noise_breakdown: device totals add up to %.4f of the output noise" \
        [expr {$sum / $output}]]
}

# Name each contribution by its device instance
# The type letter is dropped, and so is anything inside a kit cell.
set shares [dict create]
set reference [expr {[dict get $totals rsrc] * 290.0 / ($temp + 273.15)}]
dict for {name power} $totals {
    set segments [split $name .]
    if {[llength $segments] > 1} {
        set segments [lrange $segments 1 end]
    }
    set depth 0
    for {set index 1} {$index < [llength $segments]} {incr index} {
        if {[join [lrange $segments 0 $index-1] .] in $containers} {
            set depth $index
        }
    }
    set device [join [lrange $segments 0 $depth] .]
    addTo shares $device [expr {$power / $reference}]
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
bench::figure lna_nf_db [emelmeas::noise_figure_db $output [dict get $totals rsrc] $temp]

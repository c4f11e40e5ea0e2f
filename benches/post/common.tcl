# Bench post-processing setup

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root meas]
package require emelmeas

namespace eval bench {
    variable ifFreq 10.7e6
    variable window [expr {13 / 10.7e6}]
    variable emfSmall 0.63246e-3

    # Labelled nets of emel_mixer by the way their noise reaches the IF
    # Noise on the ifout side reaches the IF without being switched, and it
    # wins where a device touches both. The shared nets decide nothing.
    variable mixerSides {
        ifout {if lo_p lo_n bleed_gate bleed_filter sink_source}
        q3 {rf base replica_base replica_emitter irep degen fold pair_emitter
            tail_gate tail_source diode_source}
    }
    variable mixerShared {vcc gnd isw pd}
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

# Return the IF amplitude across the load over one window, 13 IF periods
# unless a shorter length is given
proc bench::ifAmplitude {data t0 {length {}}} {
    variable ifFreq
    variable window
    if {$length eq ""} {
        set length $window
    }
    set times [dict get $data time]
    set load [dict get $data v(load)]
    return [lindex [emelmeas::dft_bin $times $load $ifFreq $t0 [expr {$t0 + $length}]] 0]
}

# Return the EMF amplitude for an available power in dBm on 50 ohm
proc bench::emf {level} {
    return [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($level / 10.0))}]
}

# Read and write whole files
proc bench::readFile {path} {
    return [emelmeas::ReadText readFile $path]
}

proc bench::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Check a command bench's settings and write its spiceinit
# The kit's compiled models come first, then any of the project's own.
proc bench::commandSetup {args} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\n"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        append init "osdi [file join $osdi $model]\n"
    }
    foreach model $args {
        if {![file isfile $model]} {
            error "the compiled model $model is missing"
        }
        append init "osdi [file normalize $model]\n"
    }
    writeFile [file join $::env(SIGNOFF_DIR) .spiceinit] $init
    return $::env(SIGNOFF_DIR)
}

# Run decks side by side in the run folder and wait for every one
# Each deck is NAME.sp with its log in NAME.log; a failed run or an
# ngspice error line fails the bench.
proc bench::runDecks {runDir args} {
    set pipes {}
    foreach name $args {
        puts "running $name"
        flush stdout
        set deck [file join $runDir $name.sp]
        set log [file join $runDir $name.log]
        lappend pipes $name [open "|ngspice -b [list $deck] >& [list $log]" w]
    }
    set failed {}
    foreach {name pipe} $pipes {
        if {[catch {close $pipe} message]} {
            lappend failed "$name ($message)"
        }
    }
    foreach name $args {
        set log [readFile [file join $runDir $name.log]]
        set errors [regexp -all -inline -line {^.*(?:[Ee]rror|interrupted).*$} $log]
        if {[llength $errors]} {
            lappend failed "$name ([lindex $errors 0])"
        }
    }
    if {[llength $failed]} {
        error "ngspice failed: [join $failed {, }]"
    }
}

# Turn the conv bench into a deck that writes NAME.dat, with the front end
# given by instance, or emel_top from the cells when it is empty
# Every bench built this way shares the conv bench's sources, ports and
# window, so that only what is changed differs.
proc bench::convDeck {name title instance} {
    global root
    set conv [readFile [file join $root benches conv.sp]]
    set header [readFile $::env(SIGNOFF_HEADER)]
    set cells [readFile $::env(SIGNOFF_NETLIST)]
    set lines [split [string map [list {$ROOT} $root] $conv] \n]
    set body [join [lrange $lines 1 end] \n]
    set pattern {(?n)^xtop .* emel_top\s*$}
    if {[regexp -all $pattern $body] != 1} {
        error "benches/conv.sp must hold exactly one xtop line"
    }
    if {[regsub -all {(?n)^wrdata conv\.dat } $body "wrdata $name.dat " body] != 1} {
        error "benches/conv.sp must write conv.dat exactly once"
    }
    if {$instance eq ""} {
        return "$title\n$header\n$cells\n$body"
    }
    set body [regsub $pattern $body $instance]
    set body [regsub {(?n)^\.include .*/emel_top\.sp\s*$} $body ""]
    return "$title\n$header\n$body"
}

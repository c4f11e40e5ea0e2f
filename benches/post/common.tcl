# Bench post-processing setup

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root meas]
package require emelmeas

namespace eval bench {
    variable ifFreq 10.7e6
    variable window [expr {13 / 10.7e6}]
    variable windowStart 0.53e-6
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

# Bias currents as the drop on their own resistor, or a block's supply current
# Each entry: name, column, column subtracted (or -), design value at tt and
# kind. The bias's source resistors hang on its power-down rail. PTAT
# currents may move from 0.6 to 1.5 times the value over corners, stable ones
# from 0.7 to 1.4 times; outside that a branch is dead or runaway.
namespace eval bench {
    variable currents {
        bias_ptat      v(xtop.xbias.rail)            v(xtop.xbias.sa)       0.1     ptat
        bias_stable    v(xtop.xbias.rail)            v(xtop.xbias.sc)       0.1     stable
        bias_lna1      v(xtop.xbias.snl1)            -                      0.1     ptat
        bias_lna2      v(xtop.xbias.snl2)            -                      0.1     ptat
        bias_replica   v(xtop.xbias.rail)            v(xtop.xbias.srep)     0.099   stable
        bias_switch    v(xtop.xbias.rail)            v(xtop.xbias.ssw)      0.099   stable
        bias_lobuf     v(xtop.xbias.rail)            v(xtop.xbias.slo)      0.1     ptat
        bias_prescaler v(xtop.xbias.rail)            v(xtop.xbias.spre)     0.1     ptat
        bias_vcobuf    v(xtop.xbias.rail)            v(xtop.xbias.sbuf)     0.1     stable
        bias_vco       v(xtop.xbias.snvco)           -                      0.1     stable
        lna_q1_source  v(vdd)                        v(xtop.xlna.sp1)       0.110   ptat
        lna_q2_source  v(vdd)                        v(xtop.xlna.sp2)       0.110   ptat
        lna_q2         v(xtop.xlna.e2)               -                      0.0385  ptat
        lna_supply     i(vilna)                      -                      325e-6  ptat
        mixer_replica  v(xtop.xmixer.replica_emitter) -                     0.133   stable
        mixer_q3a      v(xtop.xmixer.emitter_a)      v(xtop.xmixer.degen)   0.104   stable
        mixer_tail     v(xtop.xmixer.tail_source)    -                      0.1024  stable
        mixer_bleed    v(xtop.xmixer.sink_source)    -                      0.1     stable
        lobuf_tail     v(xtop.xlobuf.tail_source)    -                      0.1     ptat
    }
    variable ranges {ptat {0.6 1.5} stable {0.7 1.4}}
}

# Return one current of bench::currents from a run, as magnitudes
proc bench::column {run plus minus} {
    set values {}
    if {$minus eq "-"} {
        foreach value [dict get $run $plus] {
            lappend values [expr {abs($value)}]
        }
        return $values
    }
    foreach high [dict get $run $plus] low [dict get $run $minus] {
        lappend values [expr {abs($high - $low)}]
    }
    return $values
}

# HBT groups, one a set of units that share their nodes
# Each entry: name, collector, base, emitter, as saved by the deck (0 is ground).
namespace eval bench {
    variable hbtGroups {
        bias_qa    v(xtop.xbias.pa)              v(xtop.xbias.pa)            0
        bias_qb    v(xtop.xbias.pg)              v(xtop.xbias.pa)            v(xtop.xbias.eb)
        bias_qc    v(xtop.xbias.ca)              v(xtop.xbias.ca)            0
        bias_qd    v(xtop.xbias.sg)              v(xtop.xbias.ca)            v(xtop.xbias.ed)
        lna_q1     v(xtop.xlna.c1)               v(rfin)                     0
        lna_q2     v(xtop.lnaout)                v(xtop.xlna.c1)             v(xtop.xlna.e2)
        mixer_qr   v(xtop.irep)                  v(xtop.xmixer.replica_base) v(xtop.xmixer.replica_emitter)
        mixer_q3a  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_a)
        mixer_q3b  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_b)
        mixer_q3c  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_c)
        mixer_q3d  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_d)
        mixer_q3e  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_e)
        mixer_q3f  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_f)
        mixer_q3g  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_g)
        mixer_q3h  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_h)
        mixer_q3i  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_i)
        mixer_q3j  v(xtop.xmixer.fold)           v(xtop.xmixer.base)         v(xtop.xmixer.emitter_j)
        mixer_q4   v(ifout)                      v(xtop.lo_p)                v(xtop.xmixer.pair_emitter)
        mixer_q5   v(vdd)                        v(xtop.lo_n)                v(xtop.xmixer.pair_emitter)
        lobuf_qp   v(xtop.lo_n)                  v(xtop.xlobuf.base_p)       v(xtop.xlobuf.pair_emitter)
        lobuf_qn   v(xtop.lo_p)                  v(xtop.xlobuf.base_n)       v(xtop.xlobuf.pair_emitter)
    }
}

# Average every current of bench::currents over a window of a run
# Returns the values as a dict and the count of values outside their design
# range, each of which is reported.
proc bench::settled {run t0 label} {
    variable currents
    variable ranges
    variable window
    set times [dict get $run time]
    set values [dict create]
    set outOfRange 0
    foreach {name plus minus design kind} $currents {
        set value [emelmeas::average $times [column $run $plus $minus] $t0 [expr {$t0 + $window}]]
        dict set values $name $value
        lassign [dict get $ranges $kind] low high
        set ratio [expr {$value / $design}]
        if {$ratio < $low || $ratio > $high} {
            puts [format "%s: %s settles at %.4g, %.2f times its design value" $label $name $value $ratio]
            incr outOfRange
        }
    }
    return [list $values $outOfRange]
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
# The kit's compiled models come first, in the order of the sign-off tool's
# own decks, then any of the project's own. The order sets the devices' and
# so the matrix's order, and under KLU the receiver's deck stopped at its
# first time step in another.
proc bench::commandSetup {args} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model {mosvar.osdi psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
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
# ngspice error line fails the bench. A deck under KLU whose operating
# point fails is run once more with the default solver, because KLU's
# gmin stepping fails in some mismatch samples where the default
# solver's passes; its first log is kept as NAME.klu.log.
proc bench::runDecks {runDir args} {
    set failed [StartDecks $runDir $args]
    set retry {}
    foreach name $args {
        if {$name ni $failed} {
            continue
        }
        set deck [file join $runDir $name.sp]
        set log [readFile [file join $runDir $name.log]]
        set text [readFile $deck]
        if {![regexp {(?i)operating point could not be simulated|transient op failed|timestep too small} $log]
            || ![regexp -line {^\.option klu\M.*$} $text]} {
            continue
        }
        puts "bench: $name failed its operating point under KLU; running it again with the default solver"
        file rename -force [file join $runDir $name.log] [file join $runDir $name.klu.log]
        writeFile $deck [regsub -line {^\.option klu\M} $text ".option"]
        lappend retry $name
    }
    if {[llength $retry]} {
        set kept {}
        foreach name $failed {
            if {$name ni $retry} {
                lappend kept $name
            }
        }
        set failed [concat $kept [StartDecks $runDir $retry]]
    }
    if {[llength $failed]} {
        set reasons {}
        foreach name $failed {
            set log [readFile [file join $runDir $name.log]]
            set errors [regexp -all -inline -line {^.*(?:[Ee]rror|interrupted).*$} $log]
            lappend reasons "$name ([expr {[llength $errors] ? [lindex $errors 0] : {exited abnormally}}])"
        }
        error "ngspice failed: [join $reasons {, }]"
    }
}

# Start decks side by side, wait for them and return those that failed
proc bench::StartDecks {runDir names} {
    set pipes {}
    foreach name $names {
        puts "running $name"
        flush stdout
        set deck [file join $runDir $name.sp]
        set log [file join $runDir $name.log]
        lappend pipes $name [open "|ngspice -b [list $deck] >& [list $log]" w]
    }
    set failed {}
    foreach {name pipe} $pipes {
        if {[catch {close $pipe}]} {
            lappend failed $name
            continue
        }
        set log [readFile [file join $runDir $name.log]]
        if {[regexp -line {^.*(?:[Ee]rror|interrupted).*$} $log]} {
            lappend failed $name
        }
    }
    return $failed
}

# Return the highest Vce and reverse Veb of every HBT group over the given
# data files, as a dict with the keys vce and veb
proc bench::hbtPeaks {names} {
    variable hbtGroups
    set vceMax -Inf
    set vebMax -Inf
    foreach name $names {
        set data [data $name]
        set zeros [lmap time [dict get $data time] {expr {0.0}}]
        dict set data 0 $zeros
        foreach {group collector base emitter} $hbtGroups {
            foreach node [list $collector $base $emitter] {
                if {![dict exists $data $node]} {
                    error "$name holds no column $node for $group"
                }
            }
            set vce [::tcl::mathfunc::max {*}[lmap c [dict get $data $collector] e [dict get $data $emitter] {expr {$c - $e}}]]
            set veb [::tcl::mathfunc::max {*}[lmap b [dict get $data $base] e [dict get $data $emitter] {expr {$e - $b}}]]
            if {$vce > $vceMax} {
                set vceMax $vce
                set vceGroup "$group in $name"
            }
            if {$veb > $vebMax} {
                set vebMax $veb
                set vebGroup "$group in $name"
            }
        }
    }
    puts [format "hbt: highest Vce %.4f V (%s), highest reverse Veb %.4f V (%s)" $vceMax $vceGroup $vebMax $vebGroup]
    return [dict create vce $vceMax veb $vebMax]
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

# Print the CPU time of a command bench, its own and its finished runs'
# Fields 14 to 17 of /proc/PID/stat hold user and system time, the
# process's own and its waited-for children's, in the kernel's clock ticks.
proc bench::logCpu {} {
    set channel [open /proc/[pid]/stat]
    set line [read $channel]
    close $channel
    set fields [string range $line [string last ) $line]+2 end]
    set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
    puts [format "CPU time of the bench: %.1f s" [expr {double($ticks) / [exec getconf CLK_TCK]}]]
}

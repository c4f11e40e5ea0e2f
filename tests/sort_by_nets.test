# Noise side tests

package require tcltest 2.5
namespace import ::tcltest::*
set testsDir [file dirname [file normalize [info script]]]
source [file join [file dirname $testsDir] benches post common.tcl]
namespace import ::emelmeas::*

proc readCase {name} {
    set channel [open [file join $::testsDir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc sortMixer {netlist} {
    sort_by_nets $netlist emel_mixer $bench::mixerSides $bench::mixerShared
}

# Return the devices of one side, in order
proc sideOf {sorted side} {
    set devices {}
    dict for {device where} $sorted {
        if {$where eq $side} {
            lappend devices $device
        }
    }
    lsort -dictionary $devices
}

# Schematic
test sides-1.1 {the schematic's switching pair, bleed and load are on the ifout side} -body {
    set sorted [sortMixer [readCase ../../circuits/emel_mixer.sp]]
    lmap device {xq4 xq5 xmb xmpd xms xrss xrbf xcbf xrl xcif} {dict get $sorted $device}
} -result {ifout ifout ifout ifout ifout ifout ifout ifout ifout ifout}

test sides-1.2 {the schematic's transconductor, fold, replica and tail are on the Q3 side} -body {
    set sorted [sortMixer [readCase ../../circuits/emel_mixer.sp]]
    lmap device {xcin xrb xrbr xqr xrer xq3a xq3j xrea xrebp xrf xcf xmd xrsd xrtg xctg xmt xrst} {
        dict get $sorted $device
    }
} -result {q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3 q3}

test sides-1.3 {every device line of the schematic is sorted} -body {
    set text [readCase ../../circuits/emel_mixer.sp]
    expr {[dict size [sortMixer $text]] == [llength [regexp -all -inline -line {^x\S+} $text]]}
} -result 1

# Extracted netlist
test sides-2.1 {the extracted mixer sorts by nets, through split resistors and the pd switch} -body {
    set sorted [sortMixer [readCase mixer_extracted.spice]]
    list [sideOf $sorted ifout] [sideOf $sorted q3]
} -result {{x4 x5 x9 x10 x11 x12 x15 x16 x17 x18} {x0 x1 x2 x3 x6 x7 x8 x13 x14 x19 x20 x21 x22 x23 x24 x25 x26}}

test sides-2.2 {wire capacitors are left out} -body {
    lsearch -all -inline [dict keys [sortMixer [readCase mixer_extracted.spice]]] c*
} -result {}

test sides-2.3 {names that point the wrong way do not swap the sides} -body {
    # Give the bleed and a Q3 unit each other's schematic names.
    set text [string map {"X9 if" "xq3a if" "X2 fold" "xmb fold"} [readCase mixer_extracted.spice]]
    set sorted [sortMixer $text]
    list [dict get $sorted xq3a] [dict get $sorted xmb]
} -result {ifout q3}

test sides-2.4 {the ifout side wins over the Q3 side on the switching pair} -body {
    set sorted [sortMixer [readCase mixer_extracted.spice]]
    list [dict get $sorted x4] [dict get $sorted x6]
} -result {ifout q3}

test sides-2.5 {a shorted dummy and the extractor's ground tie of a floating wire are idle} -body {
    set extra "X27 gnd gnd gnd gnd npn13G2 nx=1\nRfloat0 net_5_5_5_5 0 1e15\nCw3 net_5_5_5_5 fold 4.4e-16\n.ends"
    set sorted [sortMixer [string map [list .ends $extra] [readCase mixer_extracted.spice]]]
    list [dict get $sorted x27] [dict get $sorted rfloat0] [llength [sideOf $sorted idle]]
} -result {idle idle 2}

test sides-2.6 {a ground tie on a wire that a real device also touches sorts with that device} -body {
    set extra "Rfloat0 net_31_2_40_8 0 1e15\n.ends"
    dict get [sortMixer [string map [list .ends $extra] [readCase mixer_extracted.spice]]] rfloat0
} -result q3

# Refusals
test sides-3.1 {a labelled net lost in extraction fails} -body {
    sortMixer [string map {fold net_9_9_9_9} [readCase mixer_extracted.spice]]
} -returnCodes error -result {sort_by_nets: labelled net fold is not in emel_mixer}

test sides-3.2 {a garbled device line fails} -body {
    sortMixer [string map {"X16 sink_source gnd gnd rppd" "X16 sink_source"} [readCase mixer_extracted.spice]]
} -returnCodes error -match glob -result {sort_by_nets: cannot read "x16 sink_source *"*}

test sides-3.3 {a line that is no device fails} -body {
    sortMixer [string map {"X16 sink_source" "%16 sink_source"} [readCase mixer_extracted.spice]]
} -returnCodes error -match glob -result {sort_by_nets: cannot read*}

test sides-3.4 {a device that reaches no labelled net fails} -body {
    sortMixer [string map {"X7 net_70_1_2_2 net_31_2_40_8" "X7 net_70_1_2_2 net_1_1_1_1"} [readCase mixer_extracted.spice]]
} -returnCodes error -result {sort_by_nets: x7, x26 reach no labelled net in emel_mixer}

test sides-3.5 {an unlabelled net that joins both sides fails} -body {
    sortMixer [string map {"X11 net_50_1_2_3" "X11 net_31_2_40_8"} [readCase mixer_extracted.spice]]
} -returnCodes error -match glob -result {sort_by_nets: *joins both sides in emel_mixer}

test sides-3.6 {a missing subcircuit fails} -body {
    sortMixer [readCase lna_extracted.spice]
} -returnCodes error -result {sort_by_nets: no subcircuit emel_mixer}

test sides-3.7 {an empty netlist fails} -body {
    sortMixer {}
} -returnCodes error -result {sort_by_nets: no subcircuit emel_mixer}

test sides-3.8 {a device alone on two unlabelled nets is not idle} -body {
    set extra "X27 net_6_6_6_6 net_7_7_7_7 gnd rppd l=10u w=1u\n.ends"
    sortMixer [string map [list .ends $extra] [readCase mixer_extracted.spice]]
} -returnCodes error -result {sort_by_nets: x27 reach no labelled net in emel_mixer}

cleanupTests

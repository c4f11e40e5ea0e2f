# Start-up and power-down bench coverage of every HBT

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc readLines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string tolower $text] \n]
}

# Map each subcircuit's pins and its instance lines
proc parseSubckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set name {}
        foreach line [readLines $path] {
            set words [regexp -all -inline {[^\s;]+} [lindex [split $line ";"] 0]]
            if {[lindex $words 0] eq ".subckt"} {
                set name [lindex $words 1]
                dict set subckts $name pins [lrange $words 2 end]
                dict set subckts $name instances {}
            } elseif {[lindex $words 0] eq ".ends"} {
                set name {}
            } elseif {$name ne {} && [string match x* [lindex $words 0]]} {
                set nodes {}
                set model {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                dict with subckts $name {
                    lappend instances [list [lindex $words 0] $model $nodes]
                }
            }
        }
    }
    return $subckts
}

# Name a node as the flat circuit does, or ground
proc flatName {node prefix pinMap} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $pinMap $node]} {
        return [dict get $pinMap $node]
    }
    return $prefix.$node
}

# Collect every HBT's flat collector, base and emitter
proc hbtGroups {root} {
    set files [glob [file join $root circuits *.sp]]
    set subckts [parseSubckts $files]
    set deck [readLines [file join $root benches startup.sp]]
    set topLine [lsearch -inline -regexp $deck {^xtop\s}]
    set topNodes [lrange [regexp -all -inline {\S+} $topLine] 1 end-1]
    set topPins [dict create]
    foreach pin [dict get $subckts emel_top pins] node $topNodes {
        dict set topPins $pin [expr {$node in {0 gnd} ? 0 : $node}]
    }

    set groups {}
    foreach block [dict get $subckts emel_top instances] {
        lassign $block instance model nodes
        if {![dict exists $subckts $model]} continue
        set pinMap [dict create]
        foreach pin [dict get $subckts $model pins] node $nodes {
            dict set pinMap $pin [flatName $node xtop $topPins]
        }
        foreach device [dict get $subckts $model instances] {
            lassign $device name deviceModel deviceNodes
            if {$deviceModel ne "npn13g2"} continue
            set flat {}
            foreach node [lrange $deviceNodes 0 2] {
                lappend flat [flatName $node xtop.$instance $pinMap]
            }
            if {$flat ni $groups} {
                lappend groups $flat
            }
        }
    }
    return $groups
}

# Read the post scripts' table of HBT groups
proc groupTable {root} {
    set script [file join $root benches post common.tcl]
    set interpreter [interp create]
    $interpreter eval [list source $script]
    set table [$interpreter eval {set bench::hbtGroups}]
    interp delete $interpreter
    set groups {}
    foreach {name collector base emitter} [string tolower $table] {
        set nodes {}
        foreach node [list $collector $base $emitter] {
            regexp {^v\((.*)\)$} $node -> node
            lappend nodes $node
        }
        lappend groups $nodes
    }
    return $groups
}

# Read the nodes that a deck writes as its HBT terminals
proc savedTerminals {root deckName} {
    foreach line [readLines [file join $root benches $deckName]] {
        if {[regexp {^set terminals = \((.*)\)$} $line -> body]} {
            return [lmap node [regexp -all -inline {\S+} $body] {
                regexp {^v\((.*)\)$} $node -> node
                set node
            }]
        }
    }
    return {}
}

test coverage-1.1 {the circuits hold HBT groups in every block} -body {
    set blocks {}
    foreach group [hbtGroups $root] {
        foreach node $group {
            if {[regexp {^xtop\.(x[a-z]+)\.} $node -> block] && $block ni $blocks} {
                lappend blocks $block
            }
        }
    }
    lsort $blocks
} -result {xbias xlna xlobuf xmixer}

test coverage-1.2 {every HBT of the circuits is a group of the post scripts} -body {
    set table [groupTable $root]
    set missing {}
    foreach group [hbtGroups $root] {
        if {$group ni $table} {
            lappend missing $group
        }
    }
    set missing
} -result {}

test coverage-1.3 {the post scripts hold no group that the circuits lack} -body {
    set groups [hbtGroups $root]
    set extra {}
    foreach group [groupTable $root] {
        if {$group ni $groups} {
            lappend extra $group
        }
    }
    set extra
} -result {}

foreach {number deckName} {1 startup.sp 2 powerdown.sp} {
    test coverage-2.$number "the deck $deckName writes every HBT terminal" -body {
        set saved [savedTerminals $root $deckName]
        set missing {}
        foreach group [groupTable $root] {
            foreach node $group {
                if {$node ne "0" && $node ni $saved && $node ni $missing} {
                    lappend missing $node
                }
            }
        }
        list [llength $saved] $missing
    } -match glob -result {[1-9]* {}}
}

cleanupTests

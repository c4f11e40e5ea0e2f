# EMEL phase noise by the impulse sensitivity function

namespace eval emelmeas {
    namespace export rising_crossings isf_reference isf_kicks isf_pwl isf_shifts phase_noise_dbc
}

# Rising crossings of a level, by linear interpolation

proc emelmeas::rising_crossings {times values {level 0.0}} {
    CheckSeries rising_crossings $times $values
    CheckNumbers rising_crossings level [list $level]
    set crossings {}
    set lastTime {}
    foreach time $times value $values {
        set above [expr {$value - $level}]
        if {$lastTime ne {} && $lastAbove < 0 && $above >= 0} {
            lappend crossings [expr {$lastTime + ($time - $lastTime) * $lastAbove / ($lastAbove - $above)}]
        }
        set lastTime $time
        set lastAbove $above
    }
    return $crossings
}

# Crossings of the undisturbed oscillation, from a run's own settled part
# A straight line through the crossings between t0 and t1 (the part before
# the first kick) is carried over every crossing of the run, so that one run
# serves as its own reference.

proc emelmeas::isf_reference {crossings t0 t1} {
    CheckNumbers isf_reference crossings $crossings
    CheckNumbers isf_reference "t0 and t1" [list $t0 $t1]
    set indices {}
    set times {}
    foreach time $crossings index [lsearch -all $crossings *] {
        if {$time >= $t0 && $time <= $t1} {
            lappend indices $index
            lappend times $time
        }
    }
    set count [llength $times]
    if {$count < 10} {
        error "isf_reference: $count crossings between $t0 and $t1 s, too few to fit the period"
    }
    set meanIndex [expr {[tcl::mathop::+ {*}$indices] / double($count)}]
    set meanTime [expr {[tcl::mathop::+ {*}$times] / double($count)}]
    set products 0.0
    set squares 0.0
    foreach index $indices time $times {
        set products [expr {$products + ($index - $meanIndex) * ($time - $meanTime)}]
        set squares [expr {$squares + ($index - $meanIndex) ** 2}]
    }
    set period [expr {$products / $squares}]
    if {$period <= 0} {
        error "isf_reference: the fitted period $period s is not positive"
    }
    set reference {}
    for {set index 0} {$index < [llength $crossings]} {incr index} {
        lappend reference [expr {$meanTime + ($index - $meanIndex) * $period}]
    }
    return $reference
}

# Kick times at evenly spread phases of a settled oscillation
# The reference run's rising crossings set phase zero. Kick k lands at phase
# 2 pi k / count, spacing periods after kick k - 1, from crossing first on.
# Returns a list of {time phase} pairs, the phase in radians.

proc emelmeas::isf_kicks {crossings first count spacing} {
    CheckNumbers isf_kicks crossings $crossings
    foreach {name value} [list first $first count $count spacing $spacing] {
        if {![string is integer -strict $value] || $value < ($name eq "first" ? 0 : 1)} {
            error "isf_kicks: $name is \"$value\", not a whole number in range"
        }
    }
    set last [expr {$first + ($count - 1) * $spacing + 1}]
    if {$last >= [llength $crossings]} {
        error "isf_kicks: $count kicks $spacing periods apart need crossing $last,\
            but the run has [llength $crossings]"
    }
    set pi [expr {acos(-1)}]
    set kicks {}
    for {set kick 0} {$kick < $count} {incr kick} {
        set index [expr {$first + $kick * $spacing}]
        set start [lindex $crossings $index]
        set period [expr {[lindex $crossings $index+1] - $start}]
        set fraction [expr {double($kick) / $count}]
        lappend kicks [list [expr {$start + $fraction * $period}] [expr {2 * $pi * $fraction}]]
    }
    return $kicks
}

# PWL points of a current that puts charge into the node at each kick
# Each pulse is flat for width seconds with 1 ps edges, centred on its kick.

proc emelmeas::isf_pwl {kicks charge width} {
    CheckNumbers isf_pwl "charge and width" [list $charge $width]
    if {$width <= 0} {
        error "isf_pwl: the pulse width $width s is not positive"
    }
    set edge 1e-12
    set current [expr {$charge / ($width + $edge)}]
    set points [list 0 0]
    set last 0
    foreach kick $kicks {
        CheckNumbers isf_pwl kick $kick
        set time [lindex $kick 0]
        set rise [expr {$time - $width / 2 - $edge}]
        if {$rise <= $last} {
            error "isf_pwl: the kick at $time s overlaps the one before it"
        }
        lappend points $rise 0 [expr {$rise + $edge}] $current \
            [expr {$time + $width / 2}] $current [expr {$time + $width / 2 + $edge}] 0
        set last [expr {$time + $width / 2 + $edge}]
    }
    return $points
}

# Phase shift per unit charge of each kick
# The kicked run's crossings are held against the reference run's, one for
# one, as a phase lead in radians. Each kick's shift is the change of the
# mean lead over the crossings from settle seconds after the kick up to the
# next kick (or the end), from the same mean before it. The phase at which a
# kick landed is its planned phase plus the lead that the earlier kicks left.
# Returns a list of {phase shift_per_coulomb} pairs.

proc emelmeas::isf_shifts {reference kicked kicks charge settle} {
    CheckNumbers isf_shifts "reference crossings" $reference
    CheckNumbers isf_shifts "kicked crossings" $kicked
    CheckNumbers isf_shifts "charge and settle" [list $charge $settle]
    if {$charge == 0} {
        error "isf_shifts: the kick charge is zero"
    }
    set count [expr {min([llength $reference], [llength $kicked])}]
    if {$count < 3} {
        error "isf_shifts: too few crossings ($count)"
    }
    if {abs([llength $reference] - [llength $kicked]) > 1} {
        error "isf_shifts: the runs have [llength $reference] and [llength $kicked]\
            crossings, so a cycle was lost or gained"
    }
    set pi [expr {acos(-1)}]

    # Lead of the kicked run at each crossing
    set leads {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set start [lindex $reference $index]
        set period [expr {[lindex $reference $index+1] - $start}]
        set lead [expr {2 * $pi * ($start - [lindex $kicked $index]) / $period}]
        if {abs($lead) > $pi / 2} {
            error "isf_shifts: the kicked run leads by $lead rad at [lindex $reference $index] s,\
                too far to match its crossings one for one"
        }
        lappend leads [list $start $lead]
    }
    set end [lindex $reference $count-2]

    # Mean lead on each plateau between kicks
    set times [list [lindex $reference 0]]
    foreach kick $kicks {
        CheckNumbers isf_shifts kick $kick
        lappend times [lindex $kick 0]
    }
    lappend times $end
    set plateaus {}
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        set from [expr {[lindex $times $index] + ($index == 0 ? 0 : $settle)}]
        set to [lindex $times $index+1]
        set sum 0.0
        set number 0
        foreach pair $leads {
            lassign $pair time lead
            if {$time >= $from && $time < $to} {
                set sum [expr {$sum + $lead}]
                incr number
            }
        }
        if {$number == 0} {
            error "isf_shifts: no crossing settles between [format %.4g $from] and [format %.4g $to] s"
        }
        lappend plateaus [expr {$sum / $number}]
    }

    # Shift of each kick, at the phase where it landed
    set result {}
    foreach kick $kicks before [lrange $plateaus 0 end-1] after [lrange $plateaus 1 end] {
        set phase [expr {fmod([lindex $kick 1] + $before, 2 * $pi)}]
        if {$phase < 0} {
            set phase [expr {$phase + 2 * $pi}]
        }
        lappend result [list $phase [expr {($after - $before) / $charge}]]
    }
    return $result
}

# Single-sideband phase noise from the shifts and each source's density
# sources is a list of {name shifts density}: shifts as isf_shifts returns
# them for the node pair where that source injects, density its one-sided
# current density in A2/Hz, one value or one for each shift (a source that
# its own current modulates). Each source gives the mean over the cycle of
# shift squared times density, by trapezoids round the sorted phases, and
# the sum over 2 offset^2 in rad/s is the 1/f^2 phase noise.
# Returns a dict of total_dbc and shares (each source's fraction).

proc emelmeas::phase_noise_dbc {sources offset} {
    CheckNumbers phase_noise_dbc offset [list $offset]
    if {$offset <= 0} {
        error "phase_noise_dbc: the offset $offset Hz is not positive"
    }
    if {[llength $sources] == 0} {
        error "phase_noise_dbc: no noise source"
    }
    set pi [expr {acos(-1)}]
    set terms [dict create]
    foreach source $sources {
        if {[llength $source] != 3} {
            error "phase_noise_dbc: a source is \"$source\", not a name, shifts and density"
        }
        lassign $source name shifts density
        if {[llength $shifts] < 4} {
            error "phase_noise_dbc: $name has [llength $shifts] shifts, too few for a cycle"
        }
        if {[llength $density] == 1} {
            set density [lrepeat [llength $shifts] $density]
        } elseif {[llength $density] != [llength $shifts]} {
            error "phase_noise_dbc: $name has [llength $density] densities for [llength $shifts] shifts"
        }
        CheckNumbers phase_noise_dbc "$name density" $density
        set points {}
        foreach shift $shifts value $density {
            if {[llength $shift] != 2} {
                error "phase_noise_dbc: $name holds \"$shift\", not a phase and a shift"
            }
            CheckNumbers phase_noise_dbc "$name shift" $shift
            if {$value < 0} {
                error "phase_noise_dbc: $name has a negative density $value"
            }
            lappend points [list [lindex $shift 0] [expr {[lindex $shift 1] ** 2 * $value}]]
        }
        set points [lsort -real -index 0 $points]
        lappend points [list [expr {[lindex $points 0 0] + 2 * $pi}] [lindex $points 0 1]]
        set integral 0.0
        for {set index 0} {$index < [llength $points] - 1} {incr index} {
            lassign [lindex $points $index] phase0 value0
            lassign [lindex $points $index+1] phase1 value1
            set integral [expr {$integral + 0.5 * ($phase1 - $phase0) * ($value0 + $value1)}]
        }
        if {![dict exists $terms $name]} {
            dict set terms $name 0.0
        }
        dict set terms $name [expr {[dict get $terms $name] + $integral / (2 * $pi)}]
    }
    set total 0.0
    dict for {name term} $terms {
        set total [expr {$total + $term}]
    }
    if {$total <= 0} {
        error "phase_noise_dbc: the sources give no noise"
    }
    set shares [dict create]
    dict for {name term} $terms {
        dict set shares $name [expr {$term / $total}]
    }
    set omega [expr {2 * $pi * $offset}]
    return [dict create total_dbc [expr {10 * log10($total / (2 * $omega ** 2))}] shares $shares]
}

# Prescaler division ratio and supply current

source [file join [file dirname [info script]] common.tcl]

# Keep the last of each group of rows that print the same time
# Around an XSPICE event ngspice can take steps shorter than wrdata's eleven
# digits resolve, which would read as times that do not increase.
proc distinctTimes {data} {
    set times [dict get $data time]
    set keep {}
    foreach time [lrange $times 0 end-1] next [lrange $times 1 end] index [lsearch -all $times *] {
        if {$next != $time} {
            lappend keep $index
        }
    }
    lappend keep [expr {[llength $times] - 1}]
    dict for {name values} $data {
        dict set data $name [lmap index $keep {lindex $values $index}]
    }
    return $data
}

# Count every period of one run against the tank's cycles
# Returns a dict of the run's period counts, commanded ratios, tank frequency
# and the prescaler's highest mean current over one period.
proc countRun {name} {
    set data [distinctTimes [bench::data $name.dat]]
    set times [dict get $data time]
    set supply [lindex [dict get $data v(vdd)] end]
    if {$supply < 1.0} {
        error "prescaler: $name ends with the supply at $supply V"
    }

    # Take the fdiv edges after the bench's start, past the start-up
    set settle [lindex [emelmeas::rising_edges $times [dict get $data v(start)] 0.5 0.0] 0]
    if {$settle eq ""} {
        error "prescaler: $name holds no start of counting"
    }
    set fdiv [dict get $data v(fdiv)]
    set edges {}
    foreach edge [emelmeas::rising_edges $times $fdiv [expr {0.5 * $supply}] [expr {0.25 * $supply}]] {
        if {$edge >= $settle} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "prescaler: $name has [llength $edges] fdiv edges after the start-up"
    }

    # Take the tank's cycles, armed at half its peak
    set input [dict get $data vin]
    set peak [::tcl::mathfunc::max {*}[lmap value $input {expr {abs($value)}}]]
    if {$peak < 1e-3} {
        error "prescaler: $name has a tank swing of $peak V peak"
    }
    set cycles [emelmeas::rising_edges $times $input 0.0 [expr {-0.5 * $peak}]]
    if {[llength $cycles] < 2} {
        error "prescaler: $name has [llength $cycles] tank cycles"
    }

    # Check that the tank runs to the end
    set lastCycle [expr {[lindex $cycles end] - [lindex $cycles end-1]}]
    if {[lindex $times end] - [lindex $cycles end] > 2 * $lastCycle} {
        error [format "prescaler: %s: the tank stops at %.1f ns, before the run's end" $name [expr {1e9 * [lindex $cycles end]}]]
    }

    # Drop an fdiv edge in the tank's last, unfinished cycle at the run's end
    set edges [lmap edge $edges {expr {$edge < [lindex $cycles end] ? $edge : [continue]}}]
    if {[llength $edges] < 2} {
        error "prescaler: $name has [llength $edges] fdiv edges within the tank's cycles"
    }
    set counts [emelmeas::cycle_counts $edges $cycles]

    # Read the commanded ratio at the edge that opens each period
    set levels [emelmeas::levels_at $times [dict get $data v(mc)] [lrange $edges 0 end-1] [expr {0.5 * $supply}]]
    set ratios [lmap level $levels {expr {16 + $level}}]

    # Average the supply current over each period
    set currents {}
    foreach edge0 [lrange $edges 0 end-1] edge1 [lrange $edges 1 end] count $counts ratio $ratios {
        set current [emelmeas::average $times [dict get $data idd] $edge0 $edge1]
        lappend currents $current
        puts [format "%s: period at %.1f ns, %.2f cycles, %d commanded, %.1f uA" \
            $name [expr {1e9 * $edge0}] $count $ratio [expr {1e6 * $current}]]
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    set frequency [expr {[::tcl::mathop::+ {*}$counts] / $span}]
    return [dict create counts $counts ratios $ratios frequency $frequency \
        current [::tcl::mathfunc::max {*}$currents]]
}

# Check that a run holds each ratio over at least two periods
proc checkCases {name ratios} {
    foreach ratio {16 17} {
        set periods [llength [lsearch -all $ratios $ratio]]
        if {$periods < 2} {
            error "prescaler: $name holds $periods periods commanded to $ratio, at least 2 are needed"
        }
    }
}

# Return the longest run of periods whose ratio differs from the one before
proc alternation {ratios} {
    set longest 1
    set length 1
    foreach previous [lrange $ratios 0 end-1] ratio [lrange $ratios 1 end] {
        set length [expr {$ratio != $previous ? $length + 1 : 1}]
        set longest [expr {max($longest, $length)}]
    }
    return $longest
}

set errors 0
set currents {}
foreach name {low high} {
    set run [countRun $name]
    dict set runs $name $run
    checkCases $name [dict get $run ratios]
    set wrong [emelmeas::ratio_errors [dict get $run counts] [dict get $run ratios]]
    puts "$name: $wrong of [llength [dict get $run counts]] periods not as commanded"
    incr errors $wrong
    lappend currents [dict get $run current]
}

# Check that the high run switches the ratio on consecutive edges
set toggled [alternation [dict get $runs high ratios]]
if {$toggled < 4} {
    error "prescaler: the high run alternates the ratio over $toggled periods, at least 4 are needed"
}

# Check that the band bits and vtune moved the tank
# The two settings lie about 55% apart, so a tank less than 10% faster in the
# high run means that the band or vtune did not reach the VCO.
set low [dict get $runs low frequency]
set high [dict get $runs high frequency]
if {$high < 1.1 * $low} {
    error [format "prescaler: the high run's tank at %.2f MHz is not 10%% above the low run's at %.2f MHz" [expr {1e-6 * $high}] [expr {1e-6 * $low}]]
}

bench::figure errors $errors
bench::figure f_low_mhz [expr {1e-6 * $low}]
bench::figure f_high_mhz [expr {1e-6 * $high}]
bench::figure pre_idd_ua [expr {1e6 * [::tcl::mathfunc::max {*}$currents]}]

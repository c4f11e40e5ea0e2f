# LO subsystem benches: the LO deck and the tuning search

namespace eval lo {
    variable target 210.7e6
    variable kT_over_q 8.617333e-5
    variable charge 1.602177e-19
    variable boltzmann 1.380649e-23
}

# Instances of a kit device in one subcircuit of a netlist
# Returns the instance names in the order of the netlist.
proc lo::instances {netlist subckt device} {
    set inside 0
    set names {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} {
            continue
        }
        set model [lindex [lsearch -all -inline -not -regexp $words {=}] end]
        if {$model eq $device} {
            lappend names [lindex $words 0]
        }
    }
    return $names
}

# Nodes of one instance of a subcircuit, as written
proc lo::nodes {netlist subckt instance} {
    set inside 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {$inside && [lindex $words 0] eq $instance} {
            return [lrange [lsearch -all -inline -not -regexp $words {=}] 1 end-1]
        }
    }
    error "lo::nodes: no instance $instance in $subckt"
}

# Alter lines that hold the VCO's varactor well diodes at 27 C
# The kit's well diode has vj = 0.1 V, which the diode's temperature update
# takes below zero above about 50 C, and a transient then stops at its first
# point. The diode only sits between vtune and the substrate.
proc lo::varactorFix {netlist path} {
    set names [instances $netlist emel_vco sg13_hv_svaricap]
    if {[llength $names] == 0} {
        error "lo::varactorFix: emel_vco holds no varactor"
    }
    set lines {}
    foreach name $names {
        lappend lines "alter @d.$path.$name.dsubw\[temp\] = 27"
    }
    return [join $lines \n]
}

# Deck of the LO subsystem on the bench coil
# The bias, the VCO with its buffer, the LO buffer and the prescaler, each
# block on its own supply pin, with vtune through a loop filter's 10 kohm.
# A 2 ns differential pulse of 0.3 pC across the tank starts the oscillator
# near its full swing; the benches that watch the start use noise instead.
# body holds the analyses, and the band and vtune are numbers. With
# prescaler 0 the prescaler's inputs are stood in for by 100 fF a side.
# Otherwise the prescaler's pin rises in 5 ns after the operating point,
# because every operating point method fails with the prescaler powered and
# fed from ipre (a NaN in the HBTs' self-heating). The
# default solver is kept, because KLU stopped this deck at its first time
# step and runs it no faster.
proc lo::deck {title vtune band body {prescaler 1}} {
    set header [bench::readFile $::env(SIGNOFF_HEADER)]
    set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
    set ports [bench::readFile [file join $::root benches ports.sp]]
    set vdd $::env(SIGNOFF_VDD)
    set band1 [expr {($band >> 1) & 1 ? $vdd : 0}]
    set band0 [expr {$band & 1 ? $vdd : 0}]
    set fix [varactorFix $cells xvco]
    set supply "{vdd}"
    if {$prescaler} {
        set supply "pwl(0 0 1n 0 6n {vdd})"
        set load "xpre vcc_pre 0 buf_p buf_n mc fdiv ipre pd emel_prescaler\ncfdiv fdiv 0 0.5p"
    } else {
        set load "cprep buf_p 0 100f\ncpren buf_n 0 100f\nxdpre ipre ipre 0 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.8e-12 ad=10.8e-12 ps=46.8u pd=46.8u"
    }
    return [string map [list @TITLE@ $title @PRESUPPLY@ $supply @LOAD@ $load @HEADER@ $header @CELLS@ $cells @PORTS@ $ports \
        @VTUNE@ $vtune @BAND1@ $band1 @BAND0@ $band0 @FIX@ $fix @BODY@ $body] {@TITLE@
@HEADER@
@CELLS@
@PORTS@
vsup vdd 0 {vdd}
vibias vdd vcc_bias 0
vivco vdd vcc_vco 0
vipre vpre vcc_pre 0
vpresrc vpre 0 @PRESUPPLY@
vilo vdd vcc_lo 0
vpd pd 0 0
vmc mc 0 0

xbias vcc_bias 0 ilna1 ilna2 irep isw ilo pd ivco ibuf ipre emel_bias
xtank tank_p tank_n vdd 0 tank_port
xvco vcc_vco 0 tank_p tank_n vtune band1 band0 ivco pd emel_vco
xbuf vcc_vco 0 tank_p tank_n buf_p buf_n ibuf pd emel_vcobuf
xlobuf vcc_lo 0 buf_p buf_n lo_p lo_n ilo emel_lobuf
@LOAD@
xcwlop lo_p 0 cparasitic c=30f
xcwlon lo_n 0 cparasitic c=30f

vtsrc vtsrc 0 @VTUNE@
rtune vtsrc vtune 10k
vb1 b1src 0 @BAND1@
vb0 b0src 0 @BAND0@
rb1 b1src band1 1k
rb0 b0src band0 1k
ikick tank_p tank_n pulse(0 150u 1n 0.1n 0.1n 2n 1)

.control
set wr_singlescale
set wr_vecnames
@FIX@
@BODY@
.endc
.end
}]
}

# Frequency of the tank over a window of a run, from its rising crossings
proc lo::frequency {data t0 t1} {
    set times [dict get $data time]
    set difference [lmap p [dict get $data v(tank_p)] n [dict get $data v(tank_n)] {expr {$p - $n}}]
    set crossings [lmap time [emelmeas::rising_crossings $times $difference] {
        if {$time < $t0 || $time > $t1} continue
        set time
    }]
    if {[llength $crossings] < 10} {
        error "lo::frequency: [llength $crossings] tank cycles between $t0 and $t1 s, so the VCO does not run"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Run the tuning decks side by side and return each one's frequency
proc lo::runFrequencies {names} {
    variable runDir
    variable length
    bench::runDecks $runDir {*}$names
    lmap name $names {
        frequency [emelmeas::read_wrdata [file join $runDir $name.dat]] [expr {$length - 0.2e-6}] $length
    }
}

# Bracket the target in a band with two short runs
# Band 1 holds 210.7 MHz near mid vtune at every corner by design, so the
# search starts there with two runs side by side at 30% and 70% of vtune's
# range, and moves to the next band only if the line through them reaches
# the target outside that range. step is the runs' largest time step, which
# must equal that of the run the result is for, because the integration's
# own phase error moves the frequency. Each run lasts duration and reads its
# frequency over the last 0.2 us. Returns a dict of band, vtune (on the
# line), the two points and the runs made, and logs each run.
proc lo::bracket {folder step {prescaler 1} {duration 0.5e-6}} {
    variable target
    variable runDir $folder
    variable length $duration
    set vdd $::env(SIGNOFF_VDD)
    set low 0.2
    set high [expr {$vdd - 0.2}]
    set runs 0
    foreach band {1 2 0 3} {
        set names {}
        set levels [list [expr {$low + 0.3 * ($high - $low)}] [expr {$low + 0.7 * ($high - $low)}]]
        foreach vtune $levels side {a b} {
            set name tune_band${band}$side
            bench::writeFile $name.sp [deck "EMEL VCO tuning search, band $band" $vtune $band [searchBody $name $step] $prescaler]
            lappend names $name
        }
        set frequencies [runFrequencies $names]
        incr runs 2
        set points {}
        foreach vtune $levels frequency $frequencies {
            puts [format "lo: band %d at %.5f V runs at %.5f MHz" $band $vtune [expr {$frequency / 1e6}]]
            lappend points [list $vtune $frequency]
        }
        lassign [lindex $points 0] vtune0 frequency0
        lassign [lindex $points 1] vtune1 frequency1
        if {$frequency1 == $frequency0} {
            error "lo::bracket: the frequency does not move with vtune in band $band"
        }
        set vtune [expr {$vtune1 + ($target - $frequency1) * ($vtune1 - $vtune0) / ($frequency1 - $frequency0)}]
        if {$vtune >= $low && $vtune <= $high} {
            return [dict create band $band vtune $vtune points $points runs $runs]
        }
        puts [format "lo: band %d would need vtune at %.3f V" $band $vtune]
    }
    error "lo::bracket: no band reaches [expr {$target / 1e6}] MHz within vtune's range"
}

# Analyses of one search run
proc lo::searchBody {name step} {
    variable length
    return "save v(tank_p) v(tank_n)\ntran 20p $length 0 $step\nwrdata $name.dat v(tank_p) v(tank_n)"
}

# Search vtune for the target frequency by secant on short runs
# From the bracket's line, each run is a secant step from its own operating
# point, until the tank is within tolerance. Returns a dict of band, vtune,
# frequency and runs.
proc lo::tune {folder step {prescaler 1} {tolerance 3e3}} {
    variable target
    set vdd $::env(SIGNOFF_VDD)
    set start [bracket $folder $step $prescaler]
    set band [dict get $start band]
    set vtune [dict get $start vtune]
    set runs [dict get $start runs]
    lassign [lindex [dict get $start points] 1] lastVtune lastFrequency
    while {1} {
        set name tune_step$runs
        bench::writeFile $name.sp [deck "EMEL VCO tuning search, step $runs" $vtune $band [searchBody $name $step] $prescaler]
        set frequency [lindex [runFrequencies [list $name]] 0]
        incr runs
        puts [format "lo: band %d at %.5f V runs at %.5f MHz" $band $vtune [expr {$frequency / 1e6}]]
        if {abs($frequency - $target) <= $tolerance} {
            break
        }
        if {$runs >= 8} {
            error "lo::tune: no vtune within [expr {$tolerance / 1e3}] kHz of the target after $runs runs"
        }
        if {$frequency == $lastFrequency} {
            error "lo::tune: the frequency does not move with vtune at $vtune V"
        }
        set next [expr {$vtune + ($target - $frequency) * ($vtune - $lastVtune) / ($frequency - $lastFrequency)}]
        set lastVtune $vtune
        set lastFrequency $frequency
        if {$next < 0 || $next > $vdd} {
            error "lo::tune: band $band needs vtune at $next V to reach the target, outside the supply"
        }
        set vtune $next
    }
    return [dict create band $band vtune $vtune frequency $frequency runs $runs]
}

# VCO phase noise by impulse sensitivity
# CPU time of one run at tt: 238 s in the make lo run of commit 7a8db7f, beside other runs; each run logs its own

source [file join [file dirname [info script]] post common.tcl]
source [file join [file dirname [info script]] post lo.tcl]

set runDir [bench::commandSetup]
cd $runDir
set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
set pi [expr {acos(-1)}]
set kT [expr {$lo::boltzmann * ($::env(SIGNOFF_TEMP) + 273.15)}]

# The runs take 100 ps steps: at 50 ps the estimate came out 1.9 dB lower
# at tt, and its shares moved by up to 10 points, for twice the CPU time.
set step 100p
set offset 100e3

# Kick plan
# Sixteen kicks of 5 fC, under 1% of the tank's charge, each 8 cycles after
# the one before and 1/16 of a cycle later in phase, from 0.45 us, once the
# oscillation has settled from its start pulse. 30 ns after a kick the
# amplitude has settled back.
set kickCount 16
set kickSpacing 8
set kickCharge 5e-15
set kickWidth 20e-12
set firstKick 0.45e-6
set settle 30e-9

# Set the VCO near 210.7 MHz
# Two short runs in band 1 at 30% and 70% of vtune's range, side by side,
# and a line through them set vtune to within about 2 MHz, which is as near
# as the phase noise needs; the kicked run reports where it ran. The
# prescaler is stood in for by its input load, which the buffer keeps off
# the tank.
puts "vco_pn: tuning"
set tuning [lo::bracket $runDir 100p 0 0.35e-6]
set band [dict get $tuning band]
set vtune [dict get $tuning vtune]
set period [expr {1.0 / $lo::target}]

# Find the pair, the collector of each on its own tank node
set pair {}
foreach name [lo::instances $cells emel_vco npn13g2] {
    lassign [lo::nodes $cells emel_vco $name] collector base emitter
    if {$collector in {tank_p tank_n} && $base in {tank_p tank_n} && $collector ne $base} {
        dict set pair $name [list $collector $base $emitter]
    }
}
if {[dict size $pair] != 2} {
    error "vco_pn: emel_vco has [dict size $pair] cross-coupled HBTs on the tank, not two"
}

# Run the VCO without kicks, then with them into tank_p
# The run without kicks is the reference, because the oscillation's
# frequency still drifts by a few hundred ppm as its common mode settles,
# and its crossings place each kick at its phase.
set end [expr {$firstKick + ($kickCount * $kickSpacing + 8) * $period}]
set saves {v(tank_p) v(tank_n)}
dict for {name nodes} $pair {
    lappend saves "@q.xvco.$name.qnpn13g2\[ic\]" "@q.xvco.$name.qnpn13g2\[ib\]"
}
proc runDeck {run extra} {
    global saves end step vtune band
    set body "save $saves\ntran 20p $end 0 $step\nwrdata $run.dat $saves"
    set deck [lo::deck "EMEL VCO phase noise, $run run" $vtune $band $body 0]
    return [string map [list "ikick tank_p tank_n" "$extra\nikick tank_p tank_n"] $deck]
}
bench::writeFile reference.sp [runDeck reference ""]
puts "vco_pn: reference run"
bench::runDecks $runDir reference
set data [emelmeas::read_wrdata reference.dat]

# Hold the tank at its DC level for the noise of every other part
# Each tank node is held by a source at its level in the reference run, and
# the noise current that flows into the source is each part's density at
# that node. The coil and the pair are counted from the kicked runs instead.
set times [dict get $data time]
set difference [lmap p [dict get $data v(tank_p)] n [dict get $data v(tank_n)] {expr {$p - $n}}]
set levels {}
foreach node {tank_p tank_n} {
    dict set levels $node [emelmeas::average $times [dict get $data v($node)] [expr {$firstKick - 30 * $period}] [expr {$firstKick - 4 * $period}]]
}
set holds [format "vhp tank_p 0 %.6f\nvhn tank_n 0 %.6f\nhp out_p 0 vhp 1\nhn out_n 0 vhn 1" [dict get $levels tank_p] [dict get $levels tank_n]]
set noiseRuns {}
foreach node {p n} {
    set body "noise v(out_$node) vtsrc lin 1 $lo::target $lo::target 1\nprint all > held_$node.txt"
    set deck [lo::deck "EMEL VCO phase noise, tank_$node held" $vtune $band $body 0]
    set deck [string map [list "xtank tank_p tank_n vdd 0 tank_port" $holds "ikick tank_p tank_n pulse(0 150u 1n 0.1n 0.1n 2n 1)" "" \
        "vtsrc vtsrc 0 $vtune\n" "vtsrc vtsrc 0 dc $vtune ac 1\n"] $deck]
    bench::writeFile held_$node.sp $deck
    lappend noiseRuns held_$node
}

# Place the kicks on the reference run's crossings, then run them
proc tankCrossings {data from} {
    set times [dict get $data time]
    set difference [lmap p [dict get $data v(tank_p)] n [dict get $data v(tank_n)] {expr {$p - $n}}]
    lmap time [emelmeas::rising_crossings $times $difference] {
        if {$time < $from} continue
        set time
    }
}
set fitStart [expr {$firstKick - 30 * $period}]
set reference [tankCrossings $data $fitStart]
set first [lsearch -real -sorted -increasing -bisect $reference $firstKick]
set kicks [emelmeas::isf_kicks $reference [expr {max(0, $first)}] $kickCount $kickSpacing]
bench::writeFile kicked.sp [runDeck kicked "ikp 0 tank_p pwl([join [emelmeas::isf_pwl $kicks $kickCharge $kickWidth]])"]
puts "vco_pn: kicked run and the held tank's noise"
bench::runDecks $runDir kicked {*}$noiseRuns
set kickedData [emelmeas::read_wrdata kicked.dat]

# Shift per coulomb at each phase, for kicks into tank_p
set crossings [tankCrossings $kickedData $fitStart]
set fitted [expr {([lindex $reference end] - [lindex $reference 0]) / ([llength $reference] - 1)}]
set shiftsP [emelmeas::isf_shifts $reference $crossings $kicks $kickCharge $settle]

# Take tank_n's shifts half a cycle on, as the circuit is symmetric
set shiftsN [lmap shift $shiftsP {
    list [expr {fmod([lindex $shift 0] + $pi, 2 * $pi)}] [lindex $shift 1]
}]
proc shiftAt {shifts phase} {
    set sorted [lsort -real -index 0 $shifts]
    set phases [lmap shift $sorted {lindex $shift 0}]
    set values [lmap shift $sorted {lindex $shift 1}]
    set pi [expr {acos(-1)}]
    set phases [list [expr {[lindex $phases end] - 2 * $pi}] {*}$phases [expr {[lindex $phases 0] + 2 * $pi}]]
    set values [list [lindex $values end] {*}$values [lindex $values 0]]
    set phase [expr {fmod($phase, 2 * $pi)}]
    if {$phase < [lindex $phases 1]} {
        set phase [expr {$phase < [lindex $phases 0] ? $phase + 2 * $pi : $phase}]
    }
    return [emelmeas::Interpolate $phases $values $phase]
}
set shiftsNatP [lmap shift $shiftsP {list [lindex $shift 0] [shiftAt $shiftsN [lindex $shift 0]]}]
set shiftsDiff [lmap p $shiftsP n $shiftsNatP {list [lindex $p 0] [expr {[lindex $p 1] - [lindex $n 1]}]}]

# Read each pair device's current at the kick phases, over one settled cycle
set cycleStart [lindex $reference [lsearch -real -sorted -increasing -bisect $reference [expr {$firstKick + 3 * $period}]]]
set sources {}
dict for {name nodes} $pair {
    lassign $nodes collector base
    foreach terminal {ic ib} node [list $collector $base] kind {collector base} {
        set column "@q.xvco.$name.qnpn13g2\[$terminal\]"
        set density [lmap shift $shiftsP {
            set time [expr {$cycleStart + [lindex $shift 0] / (2 * $pi) * $fitted}]
            expr {2 * $lo::charge * abs([emelmeas::Interpolate $times [dict get $data $column] $time])}
        }]
        set shifts [expr {$node eq "tank_p" ? $shiftsP : $shiftsNatP}]
        lappend sources [list pair_$kind $shifts $density]
    }
}

# Count the coil's loss across the tank
set ports [bench::readFile [file join $root benches ports.sp]]
if {![regexp {\.subckt tank_port.*?\.ends} $ports coil] ||
    ![regexp -line {^lcoil\s+\S+\s+\S+\s+(\S+)n\s*$} $coil -> inductance] ||
    ![regexp -line {^rcoil\s+\S+\s+\S+\s+(\S+)\s*$} $coil -> resistance]} {
    error "vco_pn: tank_port in ports.sp has no lcoil in nH or rcoil in ohm"
}
set omega [expr {2 * $pi / $fitted}]
set coilDensity [expr {4 * $kT * $resistance / ($omega * $inductance * 1e-9) ** 2}]
lappend sources [list coil $shiftsDiff $coilDensity]

# Count every other part at the node it feeds
foreach node {p n} shifts [list $shiftsP $shiftsNatP] {
    set noise [emelmeas::read_noise held_$node.txt]
    dict for {device density} [dict get $noise totals] {
        set owner [emelmeas::noise_device $device {xbias xvco xbuf xlobuf}]
        if {[lindex [split $owner .] 0] ni {xbias xvco xbuf xlobuf}} {
            continue
        }
        if {[string match xvco.xq* $owner] && [lindex [split $owner .] 1] in [dict keys $pair]} {
            continue
        }
        set group [expr {[string match xvco.* $owner] ? "vco_other" : "bias_and_buffer"}]
        lappend sources [list $group $shifts $density]
    }
}

# Report the estimate and each source's share
set result [emelmeas::phase_noise_dbc $sources $offset]
set values [lmap shift $shiftsDiff {lindex $shift 1}]
set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
set rms [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {$value ** 2}}]] / [llength $values])}]
set amplitude [lindex [emelmeas::dft_bin $times $difference [expr {1 / $fitted}] [expr {$firstKick - 30 * $period}] [expr {$firstKick - 2 * $period}]] 0]
bench::figure f_mhz [expr {1e-6 / $fitted}]
bench::figure band $band
bench::figure vtune_v $vtune
bench::figure amp_v $amplitude
bench::figure pn_100k_dbc [dict get $result total_dbc]
dict for {name share} [dict get $result shares] {
    bench::figure share_${name}_pct [expr {100 * $share}]
}
bench::figure isf_dc_ratio [expr {abs($mean) / $rms}]
bench::logCpu

# Front end cascade noise figure

source [file join [file dirname [info script]] common.tcl]

set boltzmann 1.380649e-23
set sourceOhms 50.0
set signalFrequency 200e6
set imageFrequency 221.4e6
set ifFrequency 10.7e6
set listFloor 0.005

# Mixer devices by the way their noise reaches the IF
# Noise on the Q3 side enters as RF current below the switching pair and is switched.
# Noise on the ifout side reaches the IF output without passing the switch.
set q3Side {
    xcin xrb xrbr xqr xrer
    xq3a xq3b xq3c xq3d xq3e xq3f xq3g xq3h xq3i xq3j
    xrea xreb xrec xred xree xref xreg xreh xrei xrej
    xrebp xcebp xrf xcf xwfold xmd xrsd xmt xrst xwpair
    xmpf xmnf xmpi xmni xmpr xrsg xcsg
}
set ifoutSide {xq4 xq5 xwlop xwlon xms xrss xmpd xmb xrl xwif xcif}

# Bench devices of the mixer deck
# The IF port and the LO drive, which stands in for the buffer's loads, count on the
# ifout side. Devices ahead of the mixer are counted by the LNA runs.
set ifoutBench {xif xrlp xrln}
set aheadOfMixer {rsrc xrf xlna xbias}
set standIns {xmdlo xrsdlo rhold lhold}

proc fail {message} {
    puts stderr "cascade_nf: $message"
    exit 1
}

proc progress {message} {
    puts "cascade_nf: $message"
    flush stdout
}

proc valueOrZero {table key} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return 0.0
}

proc number {value what} {
    if {![string is double -strict $value]
            || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        fail "$what is \"$value\", not a finite number"
    }
    return $value
}

# Read one noise print into device powers at the output, in V^2/Hz
proc readNoise {runDir file frequency containers} {
    set path [file join $runDir $file]
    if {[catch {emelmeas::read_noise $path} noise]} {
        fail $noise
    }
    set printed [number [dict get $noise frequency] "the frequency in $file"]
    if {abs($printed / $frequency - 1) > 1e-6} {
        fail "$file is at $printed Hz, not $frequency"
    }
    set devices [dict create]
    dict for {name power} [dict get $noise totals] {
        set device [emelmeas::noise_device $name $containers]
        dict set devices $device [expr {[valueOrZero $devices $device] + $power}]
    }
    return [dict create output [expr {[dict get $noise onoise] ** 2}] devices $devices]
}

# Read named figures that a deck printed
proc readFigures {runDir file names} {
    if {[catch {emelmeas::read_figures [file join $runDir $file]} figures]} {
        fail $figures
    }
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$file has no $name"
        }
        lappend values [number [dict get $figures $name] "$name in $file"]
    }
    return $values
}

# Run one deck in the run folder and refuse any error in its log
proc runDeck {runDir name} {
    set deck [file join $::root benches $name.sp]
    set log [file join $runDir $name.log]
    progress "running $name.sp"
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed on $name.sp, see $log: $message"
    }
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|[Ww]arning|WARNING|interrupted).*$} [bench::readFile $log]]
    if {[llength $errors]} {
        fail "ngspice reported [lindex $errors 0] (see $log)"
    }
}

# Return a deck's temperature in C
proc deckTemperature {name} {
    set temps [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} \
        [bench::readFile [file join $::root benches $name.sp]]]
    if {[llength $temps] != 2} {
        fail "$name.sp needs exactly one .temp line"
    }
    return [number [lindex $temps 1] "the temperature of $name.sp"]
}

# Check the kit and the tools
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file isfile $spiceinit]} {
    fail "the kit's $spiceinit is missing"
}
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
foreach name {cascade_lna cascade_mixer} {
    if {![file isfile [file join $root benches $name.sp]]} {
        fail "benches/$name.sp is missing"
    }
}
set temp [deckTemperature cascade_lna]
if {[deckTemperature cascade_mixer] != $temp} {
    fail "the two decks run at different temperatures"
}

# Start from an empty run folder, with the kit's start-up file beside the runs
set runDir [file join $root build cascade_nf]
file delete -force $runDir
file mkdir $runDir
file copy $spiceinit $runDir
set ::env(PDK) ihp-sg13g2
cd $runDir

# Simulate the LNA and the frozen mixer
runDeck $runDir cascade_lna
runDeck $runDir cascade_mixer

# Take the conversion gain from the transient bench
# signoff sim prints each run as "BENCH WHERE: name=value, ..." and its rows after.
progress "running the conv bench at tt on the schematic, about 2 minutes"
cd $root
set command [list signoff sim signoff/emel.toml conv --corner tt --schematic --samples 0 \
    --out build/cascade_nf/conv -j 2]
if {[catch {exec {*}$command 2>@1} convOutput]} {
    fail "signoff sim failed: $convOutput"
}
bench::writeFile [file join $runDir conv.log] $convOutput
set convLines [regexp -all -inline -line {^conv tt: .*$} $convOutput]
if {[llength $convLines] != 1} {
    fail "signoff sim printed [llength $convLines] lines for conv at tt (see $runDir/conv.log)"
}
if {![regexp {(?:^|[:,]\s*)conv_gain_db=([^,\s]+)(?:,|$)} [lindex $convLines 0] -> convGainDb]} {
    fail "no conv_gain_db in \"[lindex $convLines 0]\""
}
set convGainDb [number $convGainDb "conv_gain_db"]
progress "conv_gain_db from signoff sim: $convGainDb"

# Read the LNA runs
set lnaContainers {xrf xlo xif xtop xtop.xbias xtop.xlna xtop.xmixer xtop.xlobuf}
lassign [readFigures $runDir cascade_lna_ac.txt {gain_signal_re gain_signal_im}] real imag
set lnaGain [expr {$real ** 2 + $imag ** 2}]
set lnaSignal [readNoise $runDir cascade_lna_signal.txt $signalFrequency $lnaContainers]
set lnaImage [readNoise $runDir cascade_lna_image.txt $imageFrequency $lnaContainers]
foreach run [list $lnaSignal $lnaImage] {
    if {![dict exists $run devices rsrc]} {
        fail "an LNA noise run has no rsrc"
    }
}

# Check the operating point of the frozen states
set mixerContainers {xrf xif xbias xlna xmixer}
lassign [readFigures $runDir cascade_mixer_op.txt {q4_on_ua q5_on_ua q4_off_ua q5_off_ua}] \
    q4On q5On q4Off q5Off
set onFraction [expr {$q4On / ($q4On + $q5On)}]
set offFraction [expr {$q4Off / ($q4Off + $q5Off)}]
progress [format "Q4 carries %.1f uA (%.4f of the tail) on and %.3f uA (%.4f) off" \
    $q4On $onFraction $q4Off $offFraction]
if {$onFraction < 0.99 || $offFraction > 0.01} {
    fail "the frozen LO states do not switch the tail fully to one side"
}

# Read the mixer runs
lassign [readFigures $runDir cascade_mixer_ac.txt {rf_gain_re rf_gain_im}] real imag
set mixerGain [expr {$real ** 2 + $imag ** 2}]
set mixerRf [dict get [readNoise $runDir cascade_mixer_on_rf.txt $signalFrequency $mixerContainers] devices]
set mixerOn [dict get [readNoise $runDir cascade_mixer_on_if.txt $ifFrequency $mixerContainers] devices]
set mixerOff [dict get [readNoise $runDir cascade_mixer_off_if.txt $ifFrequency $mixerContainers] devices]

# Sort every device of the mixer deck
set sides [dict create]
foreach device [lsort -unique [concat [dict keys $mixerRf] [dict keys $mixerOn] [dict keys $mixerOff]]] {
    set head [lindex [split $device .] 0]
    set leaf [lindex [split $device .] end]
    if {$head eq "xmixer"} {
        set inQ3 [expr {$leaf in $q3Side}]
        set inIfout [expr {$leaf in $ifoutSide}]
        if {$inQ3 == $inIfout} {
            fail "mixer device $device falls in [expr {$inQ3 ? {both sides} : {neither side}}]"
        }
        dict set sides $device [expr {$inQ3 ? "q3" : "ifout"}]
    } elseif {$head in $ifoutBench} {
        dict set sides $device ifout
    } elseif {$head in $aheadOfMixer} {
        dict set sides $device ahead
    } elseif {$head ni $standIns} {
        fail "the mixer deck's device $device belongs to no group"
    }
}

# Refer every part to the EMF, in V^2/Hz
# The source's noise is rescaled to 290 K in every band, because the decks run warmer.
set scale [expr {290.0 / ($temp + 273.15)}]
set sourceNoise [expr {[dict get $lnaSignal devices rsrc] * $scale / $lnaGain}]
set expected [expr {4 * $boltzmann * 290.0 * $sourceOhms}]
if {abs($sourceNoise / $expected - 1) > 0.005} {
    fail [format "the source's noise at the EMF is %.4g V^2/Hz, not 4kTR at 290 K (%.4g)" \
        $sourceNoise $expected]
}
set parts [dict create]
foreach {part run} [list signal $lnaSignal image $lnaImage] {
    set rescaled [expr {[dict get $run output] - (1 - $scale) * [dict get $run devices rsrc]}]
    dict set parts $part [expr {$rescaled / $lnaGain}]
}

# Weight each mixer device by the way its noise is converted
# The Q3 side is switched like the signal, which converts as i_rf/pi while white
# noise folds from every LO harmonic with weight 1/2, so its frozen input-referred
# noise is raised by pi^2/2. The ifout side spends half the period in each state.
set conversionGain [expr {10 ** ($convGainDb / 10.0)}]
set pi [expr {acos(-1)}]
set deviceShares [dict create]
dict set parts q3 0.0
dict set parts ifout 0.0
set feedthrough 0.0
dict for {device side} $sides {
    set on [valueOrZero $mixerOn $device]
    switch -- $side {
        q3 {
            set power [expr {[valueOrZero $mixerRf $device] / $mixerGain * $pi ** 2 / 2}]
        }
        ifout {
            set power [expr {($on + [valueOrZero $mixerOff $device]) / 2 / $conversionGain}]
        }
        ahead {
            set feedthrough [expr {$feedthrough + $on / 4 / $conversionGain}]
            continue
        }
    }
    dict set parts $side [expr {[dict get $parts $side] + $power}]
    dict set deviceShares $device [expr {$power / $sourceNoise}]
}

# Print the mixer's noisiest devices
set sorted [lsort -stride 2 -index 1 -real -decreasing $deviceShares]
foreach {side label} {q3 "Q3 side, times pi^2/2" ifout "ifout side, averaged over both states"} {
    puts "cascade_nf: mixer $label, share of the source's noise"
    set rest 0.0
    set restCount 0
    foreach {device share} $sorted {
        if {[dict get $sides $device] ne $side} {
            continue
        }
        if {$share < $listFloor} {
            set rest [expr {$rest + $share}]
            incr restCount
            continue
        }
        puts [format "  %-30s %7.4f" $device $share]
    }
    puts [format "  %-30s %7.4f" "$restCount devices below $listFloor" $rest]
}

# Print the estimate
set factor [expr {[tcl::mathop::+ {*}[dict values $parts]] / $sourceNoise}]
puts [format "cascade_nf: single-sideband noise estimate, EMF to the 600 ohm load, %.0f MHz to %.1f MHz, tt, %s C" \
    [expr {$signalFrequency / 1e6}] [expr {$ifFrequency / 1e6}] $temp]
puts [format "  %-44s %7.4f" "source, signal band (290 K)" 1.0]
set shares [dict create]
foreach {part label} {
    signal "LNA, signal band, beyond the source"
    image "LNA and source, image band at 221.4 MHz"
    q3 "mixer, Q3 side"
    ifout "mixer, ifout side"
} {
    set share [expr {[dict get $parts $part] / $sourceNoise - ($part eq "signal")}]
    puts [format "  %-44s %7.4f" $label $share]
    dict set shares $part $share
}
puts [format "  %-44s %7.4f" "F_ssb" $factor]
dict for {part share} $shares {
    bench::figure share_$part $share
}
bench::figure lna_gain_db [expr {10 * log10($lnaGain)}]
bench::figure conv_gain_db $convGainDb
bench::figure f_ssb $factor
bench::figure nf_ssb_db [expr {10 * log10($factor)}]

# Print the IF feedthrough, which the estimate leaves out
# Noise at 10.7 MHz ahead of the mixer reaches the IF through the LO's mean,
# a quarter in power of its frozen on state.
set feedthroughShare [expr {$feedthrough / $sourceNoise}]
puts "cascade_nf: not in the estimate, noise at 10.7 MHz from the source, match, LNA and bias fed through the switch"
puts [format "  %-44s %7.4f" "feedthrough" $feedthroughShare]
puts [format "  %-44s %7.4f" "F_ssb with it" [expr {$factor + $feedthroughShare}]]
bench::figure share_feedthrough $feedthroughShare
bench::figure nf_ssb_feedthrough_db [expr {10 * log10($factor + $feedthroughShare)}]

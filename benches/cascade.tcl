# Receiver cascade noise figure
# CPU time of one run at tt: about 4.2 min (254 s), in three decks side by side that take 3.9 min

source [file join [file dirname [info script]] post common.tcl]

set boltzmann 1.380649e-23
set sourceOhms 50.0
set signalFreq 200e6
set imageFreq 221.4e6
set ifFreq $bench::ifFreq
set pi [expr {acos(-1)}]
set listFloor 0.005

# The IF-band gain is read from two tones one DFT bin either side of 10.7 MHz,
# so that they share the conversion run without landing on its IF. Each
# tone's gain over the frozen on state's is the LO's mean value, which does
# not depend on frequency, so the two ratios are averaged and applied at 10.7 MHz.
set lowFreq [expr {12 / $bench::window}]
set highFreq [expr {14 / $bench::window}]

# Freezing current into the LO buffer's bases
# 10 uA across its 20 kohm base resistors switches its pair fully, so its
# outputs hold the levels that the running LO clips to.
set freezeCurrent 10e-6

set runDir [bench::commandSetup]
cd $runDir

set header [bench::readFile $::env(SIGNOFF_HEADER)]
set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
set top [bench::readFile [file join $root circuits emel_top.sp]]
set ports [bench::readFile [file join $root benches ports.sp]]
if {![info exists ::env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set temp $::env(SIGNOFF_TEMP)

# Sort the mixer's devices by the nets they touch
set mixerSides [emelmeas::sort_by_nets $cells emel_mixer $bench::mixerSides $bench::mixerShared]

proc smallSignalDeck {title body} {
    global header cells top ports
    return "$title
$header
$cells
$top
$ports
vsup vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsrc emf src 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port
xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top
$body
.end
"
}

# Write the LNA deck, with the LO quiet so that the mixer loads lnaout as in the chain
bench::writeFile lna.sp [smallSignalDeck "EMEL cascade noise, LNA" {
.control
ac lin 1 200meg 200meg
let gain_signal_re = real(v(xtop.lnaout)/v(emf))
let gain_signal_im = imag(v(xtop.lnaout)/v(emf))
print gain_signal_re gain_signal_im > lna_ac.txt

* Each noise run leaves its spectrum as the current plot.
noise v(xtop.lnaout) vemf lin 1 200meg 200meg 1
print all > lna_signal.txt
noise v(xtop.lnaout) vemf lin 1 221.4meg 221.4meg 1
print all > lna_image.txt
.endc
}]

# Write the frozen mixer deck
# Frozen on, Q4 would sink the whole tail and pull ifout into saturation,
# where switching leaves it half the tail on average, so ifout is held at its
# balanced level through a choke that is open at 10.7 MHz and above.
bench::writeFile frozen.sp [smallSignalDeck "EMEL cascade noise, mixer in frozen LO states" "
ifreeze xtop.xlobuf.base_n xtop.xlobuf.base_p dc 0
vhold if_level 0 0
rhold if_level if_choke 1e12 noisy=0
lhold if_choke ifout 1

.control
op
let if_average = v(ifout)
print if_average > frozen_op.txt
alter vhold dc = \$&if_average
alter rhold resistance = 1m

* Measure the on state, lo_p high
alter ifreeze dc = $freezeCurrent
op
let lo_on = v(xtop.lo_p) - v(xtop.lo_n)
print lo_on >> frozen_op.txt
ac lin 1 200meg 200meg
let rf_on_re = real(v(ifout)/v(emf))
let rf_on_im = imag(v(ifout)/v(emf))
print rf_on_re rf_on_im > frozen_ac.txt
ac lin 1 10.7meg 10.7meg
let if_on_re = real(v(load)/v(emf))
let if_on_im = imag(v(load)/v(emf))
print if_on_re if_on_im >> frozen_ac.txt
ac lin 1 [format %.10g $lowFreq] [format %.10g $lowFreq]
let low_on_re = real(v(load)/v(emf))
let low_on_im = imag(v(load)/v(emf))
print low_on_re low_on_im >> frozen_ac.txt
ac lin 1 [format %.10g $highFreq] [format %.10g $highFreq]
let high_on_re = real(v(load)/v(emf))
let high_on_im = imag(v(load)/v(emf))
print high_on_re high_on_im >> frozen_ac.txt
noise v(ifout) vemf lin 1 200meg 200meg 1
print all > frozen_on_rf.txt
noise v(load) vemf lin 1 10.7meg 10.7meg 1
print all > frozen_on_if.txt

* Measure the off state, lo_n high
alter ifreeze dc = -$freezeCurrent
op
let lo_off = v(xtop.lo_p) - v(xtop.lo_n)
print lo_off >> frozen_op.txt
ac lin 1 200meg 200meg
let rf_off_re = real(v(ifout)/v(emf))
let rf_off_im = imag(v(ifout)/v(emf))
print rf_off_re rf_off_im >> frozen_ac.txt
noise v(load) vemf lin 1 10.7meg 10.7meg 1
print all > frozen_off_if.txt
.endc"]

# Write the conversion run, the conv bench with two IF-band tones added at the EMF
set tones [bench::convDeck tones "EMEL cascade noise, conversion and IF-band tones" ""]
set amplitude [format %.6g $bench::emfSmall]
set source "vemf emf tone_low dc 0 sin(0 $amplitude 200meg)
vlow tone_low tone_high dc 0 sin(0 $amplitude [format %.8g $lowFreq])
vhigh tone_high 0 dc 0 sin(0 $amplitude [format %.8g $highFreq])"
if {[regsub -all {(?n)^vemf emf 0 .*$} $tones $source tones] != 1} {
    error "benches/conv.sp must hold exactly one vemf line"
}
bench::writeFile tones.sp $tones

bench::runDecks $runDir lna frozen tones

# Read named figures
proc figures {file names} {
    set table [emelmeas::read_figures $file]
    set values {}
    foreach name $names {
        if {![dict exists $table $name]} {
            error "$file has no $name"
        }
        lappend values [dict get $table $name]
    }
    return $values
}

proc magnitudeSquared {file re im} {
    lassign [figures $file [list $re $im]] real imag
    expr {$real ** 2 + $imag ** 2}
}

# Sort each noise source into a group
# Devices ahead of the mixer are counted by the LNA runs in band and as
# feed-through at the IF. The IF port, the LO port and the LO buffer count
# with the mixer's ifout side.
set containers {xrf xlo xif xtop xtop.xbias xtop.xlna xtop.xmixer xtop.xlobuf}
proc group {device} {
    global mixerSides
    set segments [split $device .]
    set head [lindex $segments 0]
    if {$device eq "rsrc"} {
        return source
    }
    if {$head eq "xrf" || [lindex $segments 1] in {xlna xbias} && $head eq "xtop"} {
        return ahead
    }
    if {[string match xtop.xmixer.* $device]} {
        set leaf [lindex $segments end]
        if {![dict exists $mixerSides $leaf]} {
            error "mixer device $device is not in the sorted netlist"
        }
        return [dict get $mixerSides $leaf]
    }
    if {$head in {xif xlo} || [string match xtop.xlobuf.* $device]} {
        return ifout
    }
    if {$device eq "rhold"} {
        return hold
    }
    error "noise source $device belongs to no group"
}

# Return each group's noise power in one noise print, and each device's
proc readNoise {file frequency} {
    global containers
    set noise [emelmeas::read_noise $file]
    if {abs([dict get $noise frequency] / $frequency - 1) > 1e-6} {
        error "$file is at [dict get $noise frequency] Hz, not $frequency"
    }
    set groups [dict create source 0.0 ahead 0.0 q3 0.0 ifout 0.0 hold 0.0 idle 0.0]
    set devices [dict create]
    dict for {name power} [dict get $noise totals] {
        set device [emelmeas::noise_device $name $containers]
        dict set groups [group $device] [expr {[dict get $groups [group $device]] + $power}]
        if {![dict exists $devices $device]} {
            dict set devices $device 0.0
        }
        dict set devices $device [expr {[dict get $devices $device] + $power}]
    }
    return [dict create groups $groups devices $devices]
}

# Check the frozen states
lassign [figures frozen_op.txt {lo_on lo_off}] loOn loOff
set rfOn [magnitudeSquared frozen_ac.txt rf_on_re rf_on_im]
set rfOff [magnitudeSquared frozen_ac.txt rf_off_re rf_off_im]
puts [format "cascade: frozen LO at %+.3f and %+.3f V, off state passes %.2g of the on state's RF power" \
    $loOn $loOff [expr {$rfOff / $rfOn}]]
if {$loOn < 0.15 || $loOff > -0.15 || $rfOff > 1e-4 * $rfOn} {
    error "the frozen LO states do not switch the tail fully to one side"
}

# Read the conversion and IF-band gains, EMF to the 600 ohm load
set data [emelmeas::read_wrdata tones.dat]
set times [dict get $data time]
set load [dict get $data v(load)]
set t0 $bench::windowStart
set t1 [expr {$t0 + $bench::window}]
set convGainDb [emelmeas::gain_db [bench::ifAmplitude $data $t0] $bench::emfSmall]
set toneGains {}
set ratiosDb {}
foreach freq [list $lowFreq $highFreq] name {low high} {
    set amplitudeOut [lindex [emelmeas::dft_bin $times $load $freq $t0 $t1] 0]
    set gainDb [emelmeas::gain_db $amplitudeOut $bench::emfSmall]
    set frozenOn [magnitudeSquared frozen_ac.txt ${name}_on_re ${name}_on_im]
    lappend toneGains $gainDb
    lappend ratiosDb [expr {$gainDb - 10 * log10($frozenOn)}]
}
set meanRatio [expr {10 ** (([lindex $ratiosDb 0] + [lindex $ratiosDb 1]) / 20.0)}]
set ifOn [magnitudeSquared frozen_ac.txt if_on_re if_on_im]
set ifGainDb [expr {10 * log10($meanRatio * $ifOn)}]
puts [format "cascade: IF-band tones at %.3f and %.3f MHz reach the load at %.2f and %.2f dB,\
    %.2f and %.2f dB from the frozen on state" [expr {$lowFreq / 1e6}] [expr {$highFreq / 1e6}] \
    {*}$toneGains {*}$ratiosDb]

# Read the noise runs
set lnaGain [magnitudeSquared lna_ac.txt gain_signal_re gain_signal_im]
set lnaSignal [readNoise lna_signal.txt $signalFreq]
set lnaImage [readNoise lna_image.txt $imageFreq]
set onRf [readNoise frozen_on_rf.txt $signalFreq]
set onIf [readNoise frozen_on_if.txt $ifFreq]
set offIf [readNoise frozen_off_if.txt $ifFreq]
foreach run [list $lnaSignal $lnaImage $onRf $onIf $offIf] {
    if {[dict get $run groups hold] != 0} {
        error "the hold resistor makes noise"
    }
}

# Refer the source to the EMF at 290 K
# The decks run at the corner's temperature, so the source's own noise is rescaled.
set scale [expr {290.0 / ($temp + 273.15)}]
set sourceNoise [expr {[dict get $lnaSignal groups source] * $scale / $lnaGain}]
set expected [expr {4 * $boltzmann * 290.0 * $sourceOhms}]
if {abs($sourceNoise / $expected - 1) > 0.005} {
    error [format "the source's noise at the EMF is %.4g V^2/Hz, not 4kTR at 290 K (%.4g)" \
        $sourceNoise $expected]
}

# Refer every part to the EMF as a share of the source's noise
# Noise on the Q3 side is switched like the signal. Its RF part folds in from
# the LO's odd harmonics, whose power weights add up to 1/4 against the
# signal's 1/pi^2, so pi^2/4. Its IF-band part passes through the LO's mean
# value, as the feed-through does, with the weight that the tones measured.
# The ifout side spends half the period in each state.
set conversion [expr {10 ** ($convGainDb / 10.0)}]
proc share {power} {
    expr {$power / $::sourceNoise}
}
proc part {run group} {
    dict get $run groups $group
}
set imageSource [share [expr {[part $lnaImage source] * $scale / $lnaGain}]]
set feedSource [share [expr {[part $onIf source] * $scale * $meanRatio / $conversion}]]
set shares [dict create]
dict set shares lna [share [expr {[part $lnaSignal ahead] / $lnaGain}]]
dict set shares image [expr {$imageSource + [share [expr {[part $lnaImage ahead] / $lnaGain}]]}]
dict set shares q3_rf [share [expr {[part $onRf q3] / $rfOn * $pi ** 2 / 4}]]
dict set shares q3_if [share [expr {[part $onIf q3] * $meanRatio / $conversion}]]
dict set shares ifout [share [expr {([part $onIf ifout] + [part $offIf ifout]) / 2 / $conversion}]]
dict set shares feedthrough [expr {$feedSource + [share [expr {[part $onIf ahead] * $meanRatio / $conversion}]]}]

# Check the idle devices
# Shorted dummies and the extractor's ground ties on floating wires reach no
# labelled net. They are left out of the estimate, so they must be quiet.
set idle [share [expr {[part $onRf idle] / $rfOn * $pi ** 2 / 4 \
    + ([part $onIf idle] + [part $offIf idle]) / 2 / $conversion}]]
if {$idle > 1e-4} {
    error [format "the idle devices make %.3g of the source's noise" $idle]
}

# List the mixer's noisiest devices
set listed [dict create]
foreach device [dict keys [dict get $onIf devices]] {
    if {![string match xtop.xmixer.* $device]} {
        continue
    }
    set side [group $device]
    set ifPower [dict get $onIf devices $device]
    if {$side eq "q3"} {
        set rfPower [expr {[dict exists $onRf devices $device] ? [dict get $onRf devices $device] : 0.0}]
        set value [share [expr {$rfPower / $rfOn * $pi ** 2 / 4 + $ifPower * $meanRatio / $conversion}]]
    } else {
        set offPower [expr {[dict exists $offIf devices $device] ? [dict get $offIf devices $device] : 0.0}]
        set value [share [expr {($ifPower + $offPower) / 2 / $conversion}]]
    }
    dict set listed $device [list $side $value]
}
foreach side {q3 ifout} {
    puts "cascade: mixer $side side, devices above $listFloor of the source's noise"
    foreach {device entry} [lsort -stride 2 -index {1 1} -real -decreasing $listed] {
        lassign $entry where value
        if {$where eq $side && $value >= $listFloor} {
            puts [format "  %-28s %7.4f" $device $value]
        }
    }
}

# Report the estimate
set factor [expr {1.0 + [tcl::mathop::+ {*}[dict values $shares]]}]
set presel [expr {$factor - $imageSource - $feedSource}]
bench::figure share_source 1.0
dict for {name value} $shares {
    bench::figure share_$name $value
}
bench::figure share_q3 [expr {[dict get $shares q3_rf] + [dict get $shares q3_if]}]
bench::figure lna_gain_db [expr {10 * log10($lnaGain)}]
bench::figure conv_gain_db $convGainDb
bench::figure if_gain_db $ifGainDb
bench::figure if_rejection_db [expr {$convGainDb - $ifGainDb}]
bench::figure nf_ssb_db [expr {10 * log10($factor)}]
bench::figure nf_ssb_presel_db [expr {10 * log10($presel)}]

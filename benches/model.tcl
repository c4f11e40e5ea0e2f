# Verilog-A model fit and agreement
# CPU time of one run at tt: about 9 min (540 s) on one thread, in runs side by side that take 4.4 min

source [file join [file dirname [info script]] post common.tcl]

# With --small-signal the bench stops after the small-signal fit, so that a
# fault in the IF output is caught without the transient runs.
set smallSignalOnly [expr {$argv eq "--small-signal"}]
if {!$smallSignalOnly && [llength $argv]} {
    error "usage: model.tcl ?--small-signal?"
}

set osdiModel [file join $root build model emel_fe.osdi]
set runDir [bench::commandSetup $osdiModel]
cd $runDir

set header [bench::readFile $::env(SIGNOFF_HEADER)]
set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
set top [bench::readFile [file join $root circuits emel_top.sp]]
set ports [bench::readFile [file join $root benches ports.sp]]

set pi [expr {acos(-1)}]
set rfFreq 200e6
set ifFreq $bench::ifFreq
set window $bench::window

# Levels of the block runs
# The LNA steps through three EMF levels, each with a 40-period window after
# 0.1 us to settle. The mixer is driven at the LNA output levels of -60 and
# -44 dBm, the first over the conv bench's 13-period window. The second, where
# the IF is six times larger, takes only 3 IF periods, which read its gain
# 0.014 dB off the full window at tt.
set lnaLevels {-60 -44 -38}
set lnaStarts {0.2e-6 0.5e-6 0.8e-6}
set lnaWindow [expr {40 / $rfFreq}]
set mixerLevels {-60 -44}
set mixerStarts {0.53e-6 2.045e-6}
set mixerWindows [list $window [expr {3 / $ifFreq}]]
set twoToneLevel -50

# Build the transistor decks around the kit's header and the cells
proc transistorDeck {title body} {
    global header cells top ports
    return "$title\n$header\n$cells\n$top\n$ports\n$body"
}

# Step 1: LNA and IF output in small signal
# The LO is quiet, so the mixer loads the LNA as it does in the chain. The
# IF output is left to the IP alone for its own impedance.
bench::writeFile lna_ac.sp [transistorDeck "EMEL model fit, small signal" {
vsup vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsrc emf src 50
xrf src rfpad vdd 0 rf_port
vprobe rfpad rfin 0
rlop lop 0 50
rlon lon 0 50
xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top
ilna 0 xtop.lnaout dc 0 ac 0
iif 0 ifout dc 0 ac 0

.control
op
print v(rfin) v(ifout) > lna_op.txt

* Measure input admittance, LNA gain and the match
ac lin 1 200meg 200meg
let yin = i(vprobe)/v(rfin)
let gain = v(xtop.lnaout)/v(rfin)
let match = v(rfin)/v(emf)
print real(yin) imag(yin) real(gain) imag(gain) real(match) imag(match) > lna_ac.txt

* Measure the impedance at lnaout, the LNA beside the mixer input
alter vemf ac = 0
alter ilna ac = 1
ac lin 1 200meg 200meg
let znode = v(xtop.lnaout)
print real(znode) imag(znode) > lna_node.txt

* Measure the IF output impedance
alter ilna ac = 0
alter iif ac = 1
ac lin 1 10.7meg 10.7meg
let zif = v(ifout)
print real(zif) imag(zif) > if_out.txt

* Write every device's noise at lnaout
alter iif ac = 0
alter vemf ac = 1
* The spectrum is the current plot after noise; its number follows the runs before it.
noise v(xtop.lnaout) vemf lin 1 200meg 200meg 1
print all > lna_noise.txt
.endc
.end
}]
puts "model: small-signal fit"
bench::runDecks $runDir lna_ac

set operating [emelmeas::read_figures lna_op.txt]
set small [emelmeas::read_figures lna_ac.txt]
set node [emelmeas::read_figures lna_node.txt]
set ifOut [emelmeas::read_figures if_out.txt]

# Fit the input admittance at 200 MHz
set omega [expr {2 * $pi * $rfFreq}]
set conductance [dict get $small real(yin)]
set susceptance [dict get $small imag(yin)]
if {$conductance <= 0 || $susceptance < 0} {
    error "model: input admittance $conductance + j$susceptance S is not a resistor with a capacitor"
}
set rin [expr {1.0 / $conductance}]
set cin [expr {$susceptance / $omega}]
set vinDc [dict get $operating v(rfin)]
set voutDc [dict get $operating v(ifout)]

# Fit the IF output at 10.7 MHz
set zifRe [dict get $ifOut real(zif)]
set zifIm [dict get $ifOut imag(zif)]
set zifSq [expr {$zifRe ** 2 + $zifIm ** 2}]
set goutRe [expr {$zifRe / $zifSq}]
set goutIm [expr {-$zifIm / $zifSq}]
if {$goutRe <= 0 || $goutIm < 0} {
    error "model: IF output admittance $goutRe + j$goutIm S is not a resistor with a capacitor"
}
set rout [expr {1.0 / $goutRe}]
set cout [expr {$goutIm / (2 * $pi * $ifFreq)}]

# Refer the IP's own noise at lnaout to rfin
# The bench's source, coil, pads and ESD are left out, because the model
# runs with the same bench around it.
set noise [emelmeas::read_noise lna_noise.txt]
set ipNoise 0.0
dict for {device power} [dict get $noise totals] {
    if {[string match *.xtop.* $device]} {
        set ipNoise [expr {$ipNoise + $power}]
    }
}
set gainAc [expr {hypot([dict get $small real(gain)], [dict get $small imag(gain)])}]
set vn [expr {sqrt($ipNoise) / $gainAc}]

# Report the small-signal card alone, if asked
if {$smallSignalOnly} {
    bench::figure lna_rin_ohm $rin
    bench::figure lna_cin_ff [expr {1e15 * $cin}]
    bench::figure lna_gain_ac $gainAc
    bench::figure lna_vn_nv [expr {1e9 * $vn}]
    bench::figure if_rout_ohm $rout
    bench::figure if_cout_ff [expr {1e15 * $cout}]
    exit 0
}

# Set the drive levels from the small-signal gains
set matchAc [expr {hypot([dict get $small real(match)], [dict get $small imag(match)])}]
set zNode [expr {hypot([dict get $node real(znode)], [dict get $node imag(znode)])}]
set lnaAmps [lmap level $lnaLevels {bench::emf $level}]
set mixerCurrents [lmap level $mixerLevels {
    expr {[bench::emf $level] * $matchAc * $gainAc / $zNode}
}]

# Step 2: the transistor chain and the two block runs, side by side
bench::writeFile chain.sp [bench::convDeck chain "EMEL model agreement, transistor chain" ""]

set lnaEnd [expr {[lindex $lnaStarts end] + $lnaWindow + 5e-9}]
set lnaPwl {}
foreach amplitude $lnaAmps start $lnaStarts {
    if {[llength $lnaPwl]} {
        lappend lnaPwl [expr {$start - 0.1e-6 + 1e-9}] $amplitude
    } else {
        lappend lnaPwl 0 $amplitude
    }
    lappend lnaPwl [expr {$start + $lnaWindow}] $amplitude
}
bench::writeFile lna_tran.sp [transistorDeck "EMEL model fit, LNA compression" "
.option klu
vsup vdd 0 {vdd}
vamp amp 0 pwl($lnaPwl)
bemf emf 0 v = v(amp)*sin(2*pi*200e6*time)
rsrc emf src 50
xrf src rfin vdd 0 rf_port
rlop lop 0 50
rlon lon 0 50
xif ifout load vdd 0 if_port
xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

.control
set wr_singlescale
set wr_vecnames
save v(rfin) v(xtop.lnaout)
tran 20p $lnaEnd [expr {[lindex $lnaStarts 0] - 0.01e-6}] 100p
wrdata lna_tran.dat v(rfin) v(xtop.lnaout)
.endc
.end
"]

# The mixer is driven by a current into lnaout, so that its source
# impedance is the LNA's own output with the RF EMF at zero.
set mixerEnd [expr {[lindex $mixerStarts end] + [lindex $mixerWindows end] + 5e-9}]
set mixerPwl {}
foreach current $mixerCurrents start $mixerStarts length $mixerWindows {
    if {[llength $mixerPwl]} {
        lappend mixerPwl [expr {$start - 0.3e-6 + 1e-9}] $current
    } else {
        lappend mixerPwl 0 $current
    }
    lappend mixerPwl [expr {$start + $length}] $current
}
bench::writeFile mixer_tran.sp [transistorDeck "EMEL model fit, mixer and LO buffer" "
.option klu
vsup vdd 0 {vdd}
rsrc src 0 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port
xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top
vdrive drive 0 pwl($mixerPwl)
bdrive 0 xtop.lnaout i = v(drive)*sin(2*pi*200e6*time)

.control
set wr_singlescale
set wr_vecnames
save v(xtop.lnaout) v(load)
tran 20p $mixerEnd 0.52u 100p
wrdata mixer_tran.dat v(xtop.lnaout) v(load)
.endc
.end
"]

puts "model: transistor chain and block runs"
bench::runDecks $runDir chain lna_tran mixer_tran

# Read the transistor chain's conversion gain
set chainData [emelmeas::read_wrdata chain.dat]
set chainGain [emelmeas::gain_db [bench::ifAmplitude $chainData $bench::windowStart] $bench::emfSmall]

# Fit the LNA's gain and cubic term
set lnaData [emelmeas::read_wrdata lna_tran.dat]
set times [dict get $lnaData time]
set inputs {}
set outputs {}
foreach start $lnaStarts {
    set end [expr {$start + $lnaWindow}]
    lappend inputs [lindex [emelmeas::dft_bin $times [dict get $lnaData v(rfin)] $rfFreq $start $end] 0]
    lappend outputs [lindex [emelmeas::dft_bin $times [dict get $lnaData v(xtop.lnaout)] $rfFreq $start $end] 0]
}
set lnaFit [emelmeas::fit_cubic $inputs $outputs]
set a1 [dict get $lnaFit linear]
set a3 [dict get $lnaFit cubic]

# Fit the mixer's conversion and cubic term from lnaout to the load
set mixerData [emelmeas::read_wrdata mixer_tran.dat]
set times [dict get $mixerData time]
set inputs {}
set outputs {}
foreach start $mixerStarts length $mixerWindows {
    set end [expr {$start + $length}]
    lappend inputs [lindex [emelmeas::dft_bin $times [dict get $mixerData v(xtop.lnaout)] $rfFreq $start $end] 0]
    lappend outputs [lindex [emelmeas::dft_bin $times [dict get $mixerData v(load)] $ifFreq $start $end] 0]
}
set mixerFit [emelmeas::fit_cubic $inputs $outputs]
set mixerGain [dict get $mixerFit linear]
set m3 [expr {[dict get $mixerFit cubic] / $mixerGain}]
set mixerSmall [lindex $inputs 0]

# Model card from the fitted values; gm is set by the calibration run
# The switching pair sees the LO after a buffer gain near five, so the
# model switches over 10 mV at its LO pins.
proc modelCard {name overrides} {
    global rin cin vinDc vn a1 a3 m3 rout cout voutDc
    set values [dict create rin $rin cin $cin vin_dc $vinDc vn $vn a1 $a1 a3 $a3 \
        gm 1e-3 m3 $m3 vsw 0.01 rout $rout cout $cout vout $voutDc]
    set values [dict merge $values $overrides]
    set card ".model $name emel_fe"
    dict for {key value} $values {
        append card [format " %s=%.6g" $key $value]
    }
    return $card
}

proc modelDeck {title body} {
    global header ports
    return "$title\n$header\n$ports\n$body"
}

# Step 3: calibrate the model's conversion against the mixer run
# The model's LNA is made a unity buffer with no load, and rfin is driven
# at the mixer run's small level.
bench::writeFile model_mixer.sp [modelDeck "EMEL model, mixer calibration" "
[modelCard emel_fe_cal [dict create rin 1e12 cin 0 vin_dc 0 a1 1 a3 0 m3 0]]
vsup vdd 0 {vdd}
vdrive rfin 0 dc 0 sin(0 $mixerSmall 200meg)
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port
nfe rfin lop lon ifout emel_fe_cal

.control
set wr_singlescale
set wr_vecnames
save v(load)
tran 20p 1.745u 0.52u 100p
wrdata model_mixer.dat v(load)
.endc
.end
"]
puts "model: mixer calibration"
bench::runDecks $runDir model_mixer
set calData [emelmeas::read_wrdata model_mixer.dat]
set calGain [expr {[bench::ifAmplitude $calData $bench::windowStart] / $mixerSmall}]
set gm [expr {1e-3 * $mixerGain / $calGain}]

# Step 4: the model chain through the conv window, and the two-tone run
set card [modelCard emel_fe_fit [dict create gm $gm]]
bench::writeFile emel_fe_fit.mod "$card\n"
bench::writeFile model_chain.sp [bench::convDeck model_chain "EMEL model agreement, model chain" \
    "$card\nnfe rfin lop lon ifout emel_fe_fit"]

# Two tones 1 MHz apart put their IF, and the third-order products, on a
# 100 kHz grid, so a 10 us window holds whole periods of every tone.
set toneAmp [bench::emf $twoToneLevel]
bench::writeFile model_twotone.sp [modelDeck "EMEL model, two-tone intercept" "
$card
vsup vdd 0 {vdd}
vtone1 emf mid dc 0 sin(0 $toneAmp 200meg)
vtone2 mid 0 dc 0 sin(0 $toneAmp 201meg)
rsrc emf src 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port
nfe rfin lop lon ifout emel_fe_fit

.control
set wr_singlescale
set wr_vecnames
save v(load)
tran 20p 11u 0.99u 100p
wrdata model_twotone.dat v(load)
.endc
.end
"]
# The LO pins are held so that the switch passes the RF straight to ifout,
# where the model's input noise is read back as the LNA's noise figure.
bench::writeFile model_noise.sp [modelDeck "EMEL model, noise" "
$card
vsup vdd 0 {vdd}
vemf emf 0 dc 0 ac 1
rsrc emf src 50
xrf src rfin vdd 0 rf_port
vlop lop 0 dc 1
vlon lon 0 dc 0
xif ifout load vdd 0 if_port
nfe rfin lop lon ifout emel_fe_fit

.control
noise v(ifout) vemf lin 1 200meg 200meg
print inoise_spectrum > model_noise.txt
.endc
.end
"]
puts "model: model chain, two tones and noise"
bench::runDecks $runDir model_chain model_twotone model_noise

set modelData [emelmeas::read_wrdata model_chain.dat]
set modelGain [emelmeas::gain_db [bench::ifAmplitude $modelData $bench::windowStart] $bench::emfSmall]

# Read the intercept from the lower product, and from the upper one
set toneData [emelmeas::read_wrdata model_twotone.dat]
set times [dict get $toneData time]
set load [dict get $toneData v(load)]
set intercepts {}
foreach {wanted product} {10.7e6 11.7e6 9.7e6 8.7e6} {
    set fundamental [lindex [emelmeas::dft_bin $times $load $wanted 1e-6 11e-6] 0]
    set im3 [lindex [emelmeas::dft_bin $times $load $product 1e-6 11e-6] 0]
    lappend intercepts [emelmeas::iip3_dbm $twoToneLevel $fundamental $im3]
}

# Read the model's noise figure against a 290 K source
if {![info exists ::env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set temp $::env(SIGNOFF_TEMP)
set inputNoise [dict get [emelmeas::read_figures model_noise.txt] inoise_spectrum]
set sourceNoise [expr {4 * 1.380649e-23 * ($temp + 273.15) * 50.0}]
set modelNf [emelmeas::noise_figure_db [expr {$inputNoise ** 2}] $sourceNoise $temp]

# Refer each stage's own intercept to the available power at the EMF
# These show which stage sets the two-tone figure.
proc emfDbm {amplitude} {
    expr {10 * log10($amplitude ** 2 / (8 * 50) / 1e-3)}
}
set lnaIntercept [emelmeas::cubic_iip3_amplitude $a1 $a3]
set mixerIntercept [expr {[emelmeas::cubic_iip3_amplitude 1 $m3] / $a1}]

# Report the fit and the agreement
bench::figure lna_rin_ohm $rin
bench::figure lna_cin_ff [expr {1e15 * $cin}]
bench::figure lna_gain $a1
bench::figure lna_gain_ac $gainAc
bench::figure lna_cubic $a3
bench::figure lna_vn_nv [expr {1e9 * $vn}]
bench::figure mixer_gain $mixerGain
bench::figure mixer_cubic $m3
bench::figure mixer_gm_ms [expr {1e3 * $gm}]
bench::figure if_rout_ohm $rout
bench::figure if_cout_ff [expr {1e15 * $cout}]
bench::figure lna_iip3_dbm [emfDbm [expr {$lnaIntercept / $matchAc}]]
bench::figure mixer_iip3_dbm [emfDbm [expr {$mixerIntercept / $matchAc}]]
bench::figure model_nf_db $modelNf
bench::figure chain_gain_db $chainGain
bench::figure model_gain_db $modelGain
bench::figure gain_error_db [expr {abs($modelGain - $chainGain)}]
bench::figure iip3_dbm [emelmeas::worst min $intercepts]

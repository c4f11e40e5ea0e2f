# LNA loop stability by Tian's double injection
# CPU time of one run at tt: 6 s

source [file join [file dirname [info script]] post common.tcl]

# Loops: subcircuit, the two nets of the feedback resistor, the node its
# return side drives, and that node's name in the flat circuit
# The resistor is found by its nets, because extraction renames devices.
set loops {
    lna_stage1 emel_lna {in c1} in rfin
    lna_stage2 emel_lna {out c1} c1 xtop.xlna.c1
}

# Write the spiceinit that loads the kit's compiled models
set runDir [bench::commandSetup]
cd $runDir

set header [bench::readFile $::env(SIGNOFF_HEADER)]
set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
set top [bench::readFile [file join $root circuits emel_top.sp]]
set ports [bench::readFile [file join $root benches ports.sp]]

# Run both injections for every loop
set margins {}
foreach {loop subckt nets node flatNode} $loops {
    set probed [emelmeas::cut_loop $cells $subckt {*}$nets $node]
    set probePath "v($flatNode)"
    set currentPath "i(v.xtop.xlna.vtian)"
    foreach {run tianV tianI} {voltage 1 0 current 0 1} {
        set deck "EMEL loop $loop, $run injection
$header
.param tian_v=$tianV tian_i=$tianI
$probed
$top
$ports
vsup vdd 0 {vdd}
rsrc src 0 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port
xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 100g
let vr = real($probePath)
let vi = imag($probePath)
let ir = real($currentPath)
let ii = imag($currentPath)
wrdata ${loop}_$run.dat vr vi ir ii
.endc
.end
"
        set deckPath [file join $runDir ${loop}_$run.sp]
        bench::writeFile $deckPath $deck
        puts "stab: $loop, $run injection"
        if {[catch {exec ngspice -b $deckPath >& [file join $runDir ${loop}_$run.log]} message]} {
            error "ngspice failed on $loop ($run): $message"
        }
    }

    # Combine both runs into the return ratio
    set voltageRun [emelmeas::read_wrdata [file join $runDir ${loop}_voltage.dat]]
    set currentRun [emelmeas::read_wrdata [file join $runDir ${loop}_current.dat]]
    set freqs [dict get $voltageRun frequency]
    set ratio [emelmeas::tian_return_ratio \
        [dict get $voltageRun vr] [dict get $voltageRun vi] \
        [dict get $voltageRun ir] [dict get $voltageRun ii] \
        [dict get $currentRun vr] [dict get $currentRun vi] \
        [dict get $currentRun ir] [dict get $currentRun ii]]
    set result [emelmeas::loop_margin $freqs {*}$ratio]
    set crossings [dict get $result crossings]
    bench::figure ${loop}_peak_mag [dict get $result peak_mag]
    if {[llength $crossings] == 0} {
        puts "stab: $loop never reaches 0 dB"
        continue
    }
    set loopMargins {}
    foreach crossing $crossings {
        lassign $crossing freq margin
        puts [format "stab: %s crosses 0 dB at %.4g Hz with %.1f deg" $loop $freq $margin]
        lappend loopMargins $margin
    }
    set least [emelmeas::worst min $loopMargins]
    bench::figure ${loop}_pm_deg $least
    lappend margins $least
}

# Report the least margin over every crossing of every loop
if {[llength $margins] == 0} {
    error "no loop reaches 0 dB, so there is no phase margin to report"
}
bench::figure pm_min_deg [emelmeas::worst min $margins]

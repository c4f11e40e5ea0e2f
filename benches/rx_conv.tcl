# Receiver conversion gain from its own LO
# CPU time of one run at tt: 528 s in the make lo run of commit 7a8db7f, beside other runs; each run logs its own

source [file join [file dirname [info script]] post common.tcl]
source [file join [file dirname [info script]] post lo.tcl]

set runDir [bench::commandSetup]
cd $runDir
set header [bench::readFile $::env(SIGNOFF_HEADER)]
set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
set receiver [bench::readFile [file join $root circuits emel_rx.sp]]
set ports [bench::readFile [file join $root benches ports.sp]]
set vdd $::env(SIGNOFF_VDD)

# Tune the VCO to 210.7 MHz on short runs of the LO subsystem
# The runs take the conv window's 100 ps steps, because the integration's
# own phase error moves the frequency by about 0.5% at that step, and the
# window must hold whole LO cycles. The prescaler is stood in for by its
# input load, which the buffer keeps off the tank, at about half the CPU.
puts "rx_conv: tuning"
set tuning [lo::tune $runDir 100p 0 5e3]
set band [dict get $tuning band]
set vtune [dict get $tuning vtune]
set band1 [expr {($band >> 1) & 1 ? $vdd : 0}]
set band0 [expr {$band & 1 ? $vdd : 0}]

# Run the receiver with the RF at -60 dBm
# A 2 ns pulse across the tank at 1 ns starts the VCO, which has settled
# before the window opens at 0.53 us. The prescaler's pin rises in 5 ns
# after the operating point, which fails with it powered (see lo::deck).
set fix [lo::varactorFix $cells xrx.xvco]
bench::writeFile receiver.sp [string map [list @HEADER@ $header @CELLS@ $cells @RX@ $receiver \
    @PORTS@ $ports @VTUNE@ $vtune @BAND1@ $band1 @BAND0@ $band0 @FIX@ $fix] {EMEL receiver conversion gain
@HEADER@
@CELLS@
@RX@
@PORTS@
.option klu

vsup vdd 0 {vdd}
vilna vdd vcc_lna 0
vimix vdd vcc_mix 0
vilo vdd vcc_lo 0
vibias vdd vcc_bias 0
vivco vdd vcc_vco 0
vipre vpre vcc_pre 0
vpresrc vpre 0 pwl(0 0 1n 0 6n {vdd})

vemf emf 0 dc 0 sin(0 0.63246m 200meg)
rsrc emf src 50
xrf src rfin vdd 0 rf_port
xif ifout load vdd 0 if_port
xtank tank_p tank_n vdd 0 tank_port
cfdiv fdiv 0 0.5p

vtsrc vtsrc 0 @VTUNE@
rtune vtsrc vtune 10k
vb1 b1src 0 @BAND1@
vb0 b0src 0 @BAND0@
rb1 b1src band1 1k
rb0 b0src band0 1k
vmc mc 0 0
vpd pd 0 0
ikick tank_p tank_n pulse(0 50u 1n 0.1n 0.1n 2n 1)

xrx vcc_lna vcc_mix vcc_lo vcc_bias vcc_vco vcc_pre 0 rfin ifout pd tank_p tank_n vtune band1 band0 mc fdiv emel_rx

.control
set wr_singlescale
set wr_vecnames
@FIX@
save v(load) v(tank_p) v(tank_n) i(vilna) i(vimix) i(vilo) i(vibias) i(vivco) i(vipre)
tran 20p 1.745u 0.52u 100p
wrdata receiver.dat v(load) v(tank_p) v(tank_n) i(vilna) i(vimix) i(vilo) i(vibias) i(vivco) i(vipre)
.endc
.end
}]
puts "rx_conv: receiver run"
bench::runDecks $runDir receiver

# Read the LO's frequency over the window
set data [emelmeas::read_wrdata receiver.dat]
set t0 $bench::windowStart
set t1 [expr {$t0 + $bench::window}]
set frequency [lo::frequency $data $t0 $t1]

# Report gain, current and the LO's setting
set amplitude [bench::ifAmplitude $data $t0]
set times [dict get $data time]
set total 0.0
foreach {block column} {lna i(vilna) mixer i(vimix) lobuf i(vilo) bias i(vibias) vco i(vivco) prescaler i(vipre)} {
    set current [emelmeas::average $times [dict get $data $column] $t0 $t1]
    bench::figure i_${block}_ma [expr {1e3 * $current}]
    set total [expr {$total + $current}]
}
bench::figure conv_gain_db [emelmeas::gain_db $amplitude $bench::emfSmall]
bench::figure idd_ma [expr {1e3 * $total}]
bench::figure lo_mhz [expr {$frequency / 1e6}]
bench::figure lo_offset_khz [expr {abs($frequency - $lo::target) / 1e3}]
bench::figure band $band
bench::figure vtune_v $vtune
bench::logCpu

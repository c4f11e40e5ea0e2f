# Datasheet curves

source [file join [file dirname [info script]] common.tcl]

set runDir [file join $root build curves]
set simDir [file join $runDir sim]
set boltzmann 1.380649e-23

# Insert a tEXt comment after the PNG header, so the picture names its generator
proc stampPng {path text} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 1 3] ne "PNG" || [string range $data 12 15] ne "IHDR"} {
        error "curves: $path is not a PNG file"
    }
    set body "Comment\0$text"
    set chunk [binary format Ia4a*I [string length $body] tEXt $body [zlib crc32 "tEXt$body"]]
    set end [expr {8 + 8 + 13 + 4}]
    set channel [open $path wb]
    puts -nonewline $channel "[string range $data 0 $end-1]$chunk[string range $data $end end]"
    close $channel
}

proc progress {message} {
    puts "curves: $message"
    flush stdout
}

foreach tool {ngspice signoff gnuplot} {
    if {[auto_execok $tool] eq ""} {
        error "curves: $tool is not on the PATH"
    }
}

# Run the model and compression benches at tt
# The model bench leaves its fitted card and the extracted cells in its run folder.
file delete -force $runDir
file mkdir $runDir
progress "running the model and p1db benches at tt"
cd $root
if {[catch {exec signoff sim signoff/emel.toml model p1db --corner tt --samples 0 --out $simDir \
        >& [file join $runDir sim.log]} message]} {
    error "curves: signoff sim failed, see [file join $runDir sim.log]: $message"
}
set modelDir [file join $simDir spec model tt]
set p1dbDir [file join $simDir spec p1db tt]
foreach path [list [file join $modelDir emel_fe_fit.mod] [file join $modelDir header.spice] \
        [file join $modelDir cells.spice] [file join $p1dbDir post.log]] {
    if {![file isfile $path]} {
        error "curves: $path is missing"
    }
}
set header [bench::readFile [file join $modelDir header.spice]]
set cells [bench::readFile [file join $modelDir cells.spice]]
set card [bench::readFile [file join $modelDir emel_fe_fit.mod]]
set top [bench::readFile [file join $root circuits emel_top.sp]]
set ports [bench::readFile [file join $root benches ports.sp]]

# Write the spiceinit with the kit's models and the front-end model
set ::env(SIGNOFF_HEADER) [file join $modelDir header.spice]
set ::env(SIGNOFF_NETLIST) [file join $modelDir cells.spice]
set ::env(SIGNOFF_DIR) $runDir
bench::commandSetup [file join $root build model emel_fe.osdi]
cd $runDir

# Sweep the LNA's match and noise on the extracted netlist
bench::writeFile lna_sweep.sp "EMEL LNA match and noise sweep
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

.control
set wr_singlescale
set wr_vecnames
ac lin 101 150meg 250meg
let s11 = (2*v(src)/v(emf)) - 1
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata lna_match.dat s11_re s11_im
noise v(xtop.lnaout) vemf lin 101 150meg 250meg
setplot noise1
wrdata lna_noise.dat inoise_spectrum
.endc
.end
"

# Sweep the model's conversion gain over input power
# Each level settles for 0.3 us before its 13-period IF window, as in the p1db bench.
set levels {}
for {set level -70} {$level <= -26} {incr level 2} {
    lappend levels $level
}
set settle 0.3e-6
set pwl {}
set starts {}
set time 0.7e-6
foreach level $levels {
    set emf [bench::emf $level]
    set start [expr {$time + $settle}]
    lappend starts $start
    lappend pwl [expr {$time + 1e-9}] $emf [expr {$start + $bench::window}] $emf
    set time [expr {$start + $bench::window}]
}
set pwl [lreplace $pwl 0 0 0]
bench::writeFile model_sweep.sp "EMEL model conversion gain over input power
$header
$ports
$card
vsup vdd 0 {vdd}
vamp amp 0 pwl($pwl)
bemf emf 0 v = v(amp)*sin(2*pi*200e6*time)
rsrc emf src 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port
nfe rfin lop lon ifout emel_fe_fit

.control
set wr_singlescale
set wr_vecnames
save v(load)
tran 20p [expr {$time + 5e-9}] 0.99u 100p
wrdata model_sweep.dat v(load)
.endc
.end
"
progress "running the LNA sweep and the model sweep"
bench::runDecks $runDir lna_sweep model_sweep

# Write the LNA curves: match and noise figure against frequency
set match [emelmeas::read_wrdata lna_match.dat]
set noise [emelmeas::read_wrdata lna_noise.dat]
set sourceNoise [expr {4 * $boltzmann * 300.15 * 50.0}]
set lines [list "# frequency_mhz s11_db nf_db"]
foreach freq [dict get $match frequency] re [dict get $match s11_re] im [dict get $match s11_im] \
        inoise [dict get $noise inoise_spectrum] {
    set nf [emelmeas::noise_figure_db [expr {$inoise ** 2}] $sourceNoise 27]
    lappend lines [format "%.3f %.3f %.3f" [expr {$freq / 1e6}] [expr {20 * log10(hypot($re, $im))}] $nf]
}
bench::writeFile lna.txt "[join $lines \n]\n"

# Write the model's gain against input power
set data [emelmeas::read_wrdata model_sweep.dat]
set lines [list "# input_dbm gain_db"]
foreach level $levels start $starts {
    set emf [bench::emf $level]
    lappend lines [format "%g %.3f" $level [emelmeas::gain_db [bench::ifAmplitude $data $start] $emf]]
}
bench::writeFile model_gain.txt "[join $lines \n]\n"

# Copy the transistor chain's levels from the compression bench
set lines [list "# input_dbm gain_db"]
foreach {all level gain} [regexp -all -inline -line {^level (\S+) dBm: gain (\S+) dB$} \
        [bench::readFile [file join $p1dbDir post.log]]] {
    lappend lines "$level $gain"
}
if {[llength $lines] < 3} {
    error "curves: the p1db bench printed fewer than two levels"
}
bench::writeFile chain_gain.txt "[join $lines \n]\n"

# Plot and stamp each picture with its generator
progress "plotting"
cd $root
if {[catch {exec gnuplot -e "data='$runDir'" doc/curves.gp >& [file join $runDir gnuplot.log]} message]} {
    error "curves: gnuplot failed, see [file join $runDir gnuplot.log]: $message"
}
foreach picture {doc/conv_gain.png doc/lna_nf.png} {
    stampPng $picture "Generated by benches/post/curves.tcl and doc/curves.gp, run as make curves"
}
progress "wrote doc/conv_gain.png and doc/lna_nf.png"

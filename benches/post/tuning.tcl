# VCO tuning curves for the datasheet
# Reads the vco_tune runs of a sign-off folder at the three corners, writes
# each run's tuning points with the bench's own post script, and plots them
# into doc/vco_tune.png with doc/tuning.gp.

source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] != 1} {
    error "usage: tuning.tcl FOLDER (a sign-off folder that holds spec/vco_tune/CORNER)"
}
set folder [file normalize [lindex $argv 0]]
if {[auto_execok gnuplot] eq ""} {
    error "tuning: gnuplot is not on the PATH"
}

# Write the tuning points of each corner
set supplies {tt 1.4 slow_cold 1.3 fast_hot 1.5}
foreach {corner vdd} $supplies {
    set runDir [file join $folder spec vco_tune $corner]
    if {![file isfile [file join $runDir vco_tune.dat]]} {
        error "tuning: $runDir holds no vco_tune.dat"
    }
    puts "tuning: reading $corner"
    set env(SIGNOFF_DIR) $runDir
    set env(SIGNOFF_VDD) $vdd
    exec tclsh [file join $root benches post vco_tune.tcl] > [file join $runDir tuning.log]
}

# Plot them
exec gnuplot -e "data='$folder/spec/vco_tune'" [file join $root doc tuning.gp] 2>@ stderr
puts "tuning: wrote doc/vco_tune.png"

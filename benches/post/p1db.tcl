# Input 1 dB compression

source [file join [file dirname [info script]] common.tcl]

set data [bench::data p1db.dat]

# Levels and their windows, as stepped in the deck
set levels {-60 -47 -44.5 -42}
set starts {0.53e-6 2.045e-6 2.626e-6 3.207e-6}
set short [expr {3 / $bench::ifFreq}]
set lengths [list $bench::window $short $short $short]

# Measure the gain at each level from the available power's EMF
set gains {}
foreach level $levels t0 $starts length $lengths {
    set emf [bench::emf $level]
    set gain [emelmeas::gain_db [bench::ifAmplitude $data $t0 $length] $emf]
    puts [format "level %g dBm: gain %.3f dB" $level $gain]
    lappend gains $gain
}
bench::figure gain_small_db [lindex $gains 0]
bench::figure ip1db_dbm [emelmeas::p1db $levels $gains]

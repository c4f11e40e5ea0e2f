# Chain testbench with a second run on the default solver
# Runs a plain deck of benches/ as a command, so that a sample whose
# operating point fails under KLU runs again without it, then its post.

source [file join [file dirname [info script]] post common.tcl]

if {[llength $argv] != 1} {
    error "usage: chain.tcl NAME (a deck benches/NAME.sp with benches/post/NAME.tcl)"
}
set name [lindex $argv 0]
set post [file join $root benches post $name.tcl]
if {![file isfile $post]} {
    error "chain: $post is missing"
}
set runDir [bench::commandSetup]

# Build the deck around the kit's header and the cells
set deck [bench::readFile [file join $root benches $name.sp]]
set lines [split [string map [list {$ROOT} $root] $deck] \n]
set header [bench::readFile $::env(SIGNOFF_HEADER)]
set cells [bench::readFile $::env(SIGNOFF_NETLIST)]
bench::writeFile [file join $runDir $name.sp] "[lindex $lines 0]\n$header\n$cells\n[join [lrange $lines 1 end] \n]"

# Run it, then read its figures
cd $runDir
bench::runDecks $runDir $name
exec tclsh $post >@ stdout 2>@ stderr

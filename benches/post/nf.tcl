# LNA noise figure

source [file join [file dirname [info script]] common.tcl]

# Take the source noise at 290 K, not at the corner temperature
if {![info exists ::env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set temp $::env(SIGNOFF_TEMP)
set data [bench::data nf.dat]
set row [lsearch -exact -real [dict get $data frequency] 200e6]
if {$row < 0} {
    error "nf.dat has no row at 200 MHz"
}
set inputNoise [lindex [dict get $data inoise_spectrum] $row]
set boltzmann 1.380649e-23
set sourceNoise [expr {4 * $boltzmann * ($temp + 273.15) * 50.0}]
bench::figure lna_nf_db [emelmeas::noise_figure_db [expr {$inputNoise ** 2}] $sourceNoise $temp]

# Conversion gain spread over temperature

source [file join [file dirname [info script]] common.tcl]

set gains {}
foreach {name temp} {tempco_cold.dat cold tempco_room.dat room tempco_hot.dat hot} {
    set amplitude [bench::ifAmplitude [bench::data $name] $bench::windowStart]
    set gain [emelmeas::gain_db $amplitude $bench::emfSmall]
    bench::figure conv_gain_${temp}_db $gain
    lappend gains $gain
}
bench::figure gain_spread_db [expr {[emelmeas::worst max $gains] - [emelmeas::worst min $gains]}]

# Conversion gain and supply current

source [file join [file dirname [info script]] common.tcl]

set data [bench::data conv.dat]
set t0 $bench::windowStart
set t1 [expr {$t0 + $bench::window}]

# Report gain from the EMF to the 600 ohm load
set amplitude [bench::ifAmplitude $data $t0]
bench::figure conv_gain_db [emelmeas::gain_db $amplitude $bench::emfSmall]

# Report supply current, whole and by block
set times [dict get $data time]
set total 0.0
foreach {block column} {lna i(vilna) mixer i(vimix) lobuf i(vilo) bias i(vibias)} {
    set current [emelmeas::average $times [dict get $data $column] $t0 $t1]
    bench::figure i_${block}_ma [expr {1e3 * $current}]
    set total [expr {$total + $current}]
}
bench::figure idd_ma [expr {1e3 * $total}]

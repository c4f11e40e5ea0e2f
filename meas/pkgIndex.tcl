# EMEL measurement package index

package ifneeded emelmeas 1.0 [list apply {{dir} {
    source [file join $dir emelmeas.tcl]
    source [file join $dir phasenoise.tcl]
}} $dir]

# EMEL measurement package index

package ifneeded emelmeas 1.0 [list source [file join $dir emelmeas.tcl]]

# Loop cut tests

package require tcltest 2.5
namespace import ::tcltest::*
set testsDir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $testsDir] meas]
package require emelmeas
namespace import ::emelmeas::*

proc readCase {name} {
    set channel [open [file join $::testsDir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set schematic {.subckt emel_lna vcc gnd in out ib1 ib2
xq1a c1 in gnd gnd npn13G2 Nx=2
xrf1 c1 in gnd rppd w=1u l=15.18u  ; 3.97 kohm
xrf2 out c1 gnd rppd w=1u
+ l=10.08u
.ends emel_lna
.subckt emel_mixer vcc gnd rf lo_p lo_n if irep isw
xrx c1 in gnd rppd w=1u l=2u
.ends emel_mixer}

# Pick the lines that cut_loop inserted or changed
proc probeLines {netlist} {
    lsearch -all -inline -regexp [split $netlist \n] {tian}
}

# Schematic netlist
test cut-1.1 {the feedback resistor is found by its nets in either order} -body {
    probeLines [cut_loop $schematic emel_lna c1 in in]
} -result {{xrf1 c1 tian_return gnd rppd w=1u l=15.18u} {vtian in tian_return dc 0 ac {tian_v}} {itian 0 in dc 0 ac {tian_i}}}

test cut-1.2 {the terminal on the driven node is the one cut} -body {
    lindex [probeLines [cut_loop $schematic emel_lna out c1 c1]] 0
} -result {xrf2 out tian_return gnd rppd w=1u l=10.08u}

test cut-1.3 {a resistor of another subcircuit is left alone} -body {
    set cut [cut_loop $schematic emel_lna in c1 in]
    lsearch -inline [split $cut \n] {xrx *}
} -result {xrx c1 in gnd rppd w=1u l=2u}

# Extracted netlist
test cut-2.1 {an extracted resistor with a generated name is found} -body {
    probeLines [cut_loop [readCase lna_extracted.spice] emel_lna in c1 in]
} -result {{x3 c1 tian_return gnd rppd l=15.18u w=1u} {vtian in tian_return dc 0 ac {tian_v}} {itian 0 in dc 0 ac {tian_i}}}

test cut-2.2 {the second loop cuts at c1 in the extracted netlist} -body {
    lindex [probeLines [cut_loop [readCase lna_extracted.spice] emel_lna out c1 c1]] 0
} -result {x4 out tian_return gnd rppd l=10.08u w=1u}

test cut-2.3 {wire capacitors across the same nets are no resistor} -body {
    set cut [cut_loop [readCase lna_extracted.spice] emel_lna in c1 in]
    lsearch -inline [split $cut \n] {Cw1 *}
} -result {Cw1 in c1 3.1e-16}

# Refusals
test cut-3.1 {no resistor across the nets fails} -body {
    cut_loop [readCase lna_extracted.spice] emel_lna in out in
} -returnCodes error -result {cut_loop: 0 resistors join in and out in emel_lna, not one}

test cut-3.2 {two resistors across the nets fail} -body {
    set doubled [string map [list "X4 out" "X9 c1 in gnd rppd w=1u l=1u\nX4 out"] [readCase lna_extracted.spice]]
    cut_loop $doubled emel_lna in c1 in
} -returnCodes error -result {cut_loop: 2 resistors join in and c1 in emel_lna, not one}

test cut-3.3 {a missing subcircuit fails} -body {
    cut_loop [readCase lna_extracted.spice] emel_lnb in c1 in
} -returnCodes error -result {cut_loop: no subcircuit emel_lnb}

test cut-3.4 {a driven node off the resistor fails} -body {
    cut_loop [readCase lna_extracted.spice] emel_lna in c1 out
} -returnCodes error -result {cut_loop: out is neither in nor c1}

test cut-3.5 {an empty netlist fails} -body {
    cut_loop {} emel_lna in c1 in
} -returnCodes error -result {cut_loop: no subcircuit emel_lna}

cleanupTests

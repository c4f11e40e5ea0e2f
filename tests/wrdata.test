# wrdata reader tests

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require emelmeas
namespace import ::emelmeas::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    file join $::cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Real ngspice files from rc_wrdata.sp
test wrdata-1.1 {a transient file gives one list per vector} -body {
    set data [read_wrdata [case rc_tran.txt]]
    list [dict keys $data] [lsort -unique [lmap key [dict keys $data] {llength [dict get $data $key]}]] \
        [expr {[lindex [dict get $data time] end] == 10e-6}]
} -result {{time v(in) v(out) v(tone)} 1019 1}

test wrdata-1.2 {the RC step settles to 2% tau ln 50 after it starts} -body {
    set data [read_wrdata [case rc_tran.txt]]
    set value [settle_time [dict get $data time] [dict get $data v(out)] 1.0 0.02 1e-6]
    puts "    RC settling: [format %.4f [expr {$value * 1e6}]] us"
    near $value [expr {1e-6 * log(50)}] 0.01e-6
} -result 1

test wrdata-1.3 {the 0.25 V sine reads 0.25 V at -90 degrees through dft_bin} -body {
    set data [read_wrdata [case rc_tran.txt]]
    lassign [dft_bin [dict get $data time] [dict get $data v(tone)] 1e6 2e-6 9e-6] amplitude phase
    list [near $amplitude 0.25 0.001] [near $phase -90 0.5]
} -result {1 1}

test wrdata-1.4 {a complex AC vector gives its real and imaginary parts} -body {
    set data [read_wrdata [case rc_ac.txt]]
    set worstError 0.0
    foreach freq [dict get $data frequency] real [dict get $data real(v(out))] imag [dict get $data imag(v(out))] {
        set x [expr {2 * acos(-1) * $freq * 1e-6}]
        set error [expr {hypot($real - 1 / (1 + $x * $x), $imag + $x / (1 + $x * $x))}]
        set worstError [worst max [list $worstError $error]]
    }
    list [dict keys $data] [expr {$worstError < 1e-6}]
} -result {{frequency real(v(out)) imag(v(out))} 1}

# Broken files from make_cases.tcl
test wrdata-2.1 {a missing file} -body {
    read_wrdata [case no_such_file.txt]
} -returnCodes error -match glob -result {read_wrdata: *no such file*}

test wrdata-2.2 {a folder in place of a file} -body {
    read_wrdata $cases
} -returnCodes error -match glob -result {read_wrdata: *}

test wrdata-2.3 {an empty file} -body {
    read_wrdata [case empty.txt]
} -returnCodes error -match glob -result {*is empty}

test wrdata-2.4 {a file cut off inside its last row} -body {
    read_wrdata [case truncated.txt]
} -returnCodes error -match glob -result {*line 12 has 3 fields*truncated*}

test wrdata-2.5 {a letter inside a number} -body {
    read_wrdata [case garbled_text.txt]
} -returnCodes error -match glob -result {*line 7 holds "4.2l06e-02"*not a finite number}

test wrdata-2.6 {a nan field} -body {
    read_wrdata [case garbled_nan.txt]
} -returnCodes error -match glob -result {*line 7 holds "nan"*}

test wrdata-2.7 {an inf field} -body {
    read_wrdata [case garbled_inf.txt]
} -returnCodes error -match glob -result {*line 7 holds "inf"*}

test wrdata-2.8 {a stray brace, which would otherwise break the row as a Tcl list} -body {
    read_wrdata [case garbled_brace.txt]
} -returnCodes error -match glob -result {*line 7 holds "\{5.0262095814e-03"*}

test wrdata-2.9 {an exponent out of range} -body {
    read_wrdata [case garbled_exponent.txt]
} -returnCodes error -match glob -result {*line 7 holds "5.0262095814e+503"*}

test wrdata-2.10 {rows without a header line} -body {
    read_wrdata [case no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test wrdata-2.11 {a header and a single row} -body {
    read_wrdata [case one_row.txt]
} -returnCodes error -match glob -result {*fewer than two data rows}

cleanupTests

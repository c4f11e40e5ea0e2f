# Broken wrdata inputs

# Every file written here is generated from rc_tran.txt, which rc_wrdata.sp makes.
# Run this script with tclsh from any folder to regenerate them.

set here [file dirname [file normalize [info script]]]

proc write_case {name text} {
    set channel [open [file join $::here $name] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $name"
}

# Take the header and the first rows of a real ngspice file
set channel [open [file join $here rc_tran.txt] r]
set lines [lrange [split [read $channel] \n] 0 11]
close $channel
set header [lindex $lines 0]
set rows [lrange $lines 1 end]

# Replace one field of the sixth row
proc garble {rows replacement} {
    set fields [regexp -all -inline {\S+} [lindex $rows 5]]
    lset fields 2 $replacement
    lset rows 5 " [join $fields {  }] "
    return $rows
}

write_case empty.txt ""

# Cut the last row inside its third field, as a full disk or a killed run leaves it
set cut [string range [lindex $rows end] 0 44]
write_case truncated.txt [join [list $header {*}[lrange $rows 0 end-1] $cut] \n]

write_case garbled_text.txt [join [list $header {*}[garble $rows 4.2l06e-02]] \n]\n
write_case garbled_nan.txt [join [list $header {*}[garble $rows nan]] \n]\n
write_case garbled_inf.txt [join [list $header {*}[garble $rows inf]] \n]\n
write_case garbled_brace.txt [join [list $header {*}[garble $rows "{5.0262095814e-03"]] \n]\n
write_case garbled_exponent.txt [join [list $header {*}[garble $rows 5.0262095814e+503]] \n]\n
write_case no_header.txt [join $rows \n]\n
write_case one_row.txt [join [list $header [lindex $rows 0]] \n]\n

# CPU time of the calling ngspice run

# Walk up from this process to the simulator
# ngspice starts this script through a shell, so its parent may be the shell.
proc stat {process} {
    set channel [open /proc/$process/stat]
    set line [read $channel]
    close $channel
    set close [string last ) $line]
    set name [string range $line [string first ( $line]+1 $close-1]
    return [list $name {*}[string range $line $close+2 end]]
}

set process [pid]
while {1} {
    set fields [stat $process]
    if {[lindex $fields 0] eq "ngspice"} {
        break
    }
    set process [lindex $fields 2]
    if {$process <= 1} {
        error "cpu_time: no ngspice process above [pid]"
    }
}

# Report user and system time
# Fields 14 and 15 of /proc/PID/stat are in the kernel's clock ticks.
set hertz [exec getconf CLK_TCK]
set ticks [expr {[lindex $fields 12] + [lindex $fields 13]}]
puts [format "CPU time of the run: %.1f s" [expr {double($ticks) / $hertz}]]

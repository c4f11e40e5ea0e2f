CPU load for the CPU time tests
* Run from the project's root. A millisecond of RC at 1 ns steps keeps one
* core busy for about a second, then the run logs its own CPU time.
r1 in out 1k
c1 out 0 1n
vin in 0 sin(0 1 1meg)
.control
tran 1n 1m
shell tclsh benches/post/cpu_time.tcl
.endc
.end

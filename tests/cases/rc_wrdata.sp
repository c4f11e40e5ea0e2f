RC samples for the wrdata reader tests
* Run ngspice -b rc_wrdata.sp in this folder to regenerate rc_tran.txt and rc_ac.txt.
* R1 and C1 give tau = 1 us, and the step starts at 1 us.
vstep in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 20u 40u)
r1 in out 1k
c1 out 0 1n
vtone tone 0 sin(0 0.25 1meg)
rtone tone 0 1k
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 10n 10u
wrdata rc_tran.txt v(in) v(out) v(tone)
ac dec 10 1k 100meg
wrdata rc_ac.txt v(out)
.endc
.end

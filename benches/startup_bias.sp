EMEL bias start-up, LO quiet
* CPU time of one run at tt: 10 s on one thread, with the bias extracted; each run logs its own

* KLU solves the extracted netlists' larger matrices about a third faster.
.option klu

.include $ROOT/circuits/emel_top.sp
.include $ROOT/circuits/emel_bias.sp
.include $ROOT/circuits/emel_lna.sp
.include $ROOT/circuits/emel_mixer.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

* Supply, steady for the settled run, with the LNA's ammeter
vsup vdd 0 pwl(0 {vdd} 20u {vdd})
vref ref 0 {vdd}
vilna vdd vcc_lna 0

* RF and LO quiet
* With no LO the run can take 5 ns steps, so the fixed-seed mismatch samples
* of the bias stay cheap.
rsrc src 0 50
xrf src rfin vdd 0 rf_port
rlop lop 0 50
rlon lon 0 50
xif ifout load vdd 0 if_port

xtop vcc_lna vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

* Stand-ins for the LO blocks' reference diodes
* emel_top leaves the bias's LO references open, so each is loaded here
* through its own net inside xtop, with the diode of the block it feeds.
xdvco xtop.ivco xtop.ivco vdd vdd sg13_hv_pmos w=48u l=1u ng=4 as=13e-12 ad=13e-12 ps=54.8u pd=54.8u
xdbuf xtop.ibuf xtop.ibuf 0 0 sg13_hv_nmos w=16u l=1u ng=2 as=4.3e-12 ad=4.3e-12 ps=19.4u pd=19.4u
xdpre xtop.ipre xtop.ipre 0 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.8e-12 ad=10.8e-12 ps=46.8u pd=46.8u

.control
set wr_singlescale
set wr_vecnames

* Bias currents as drops on their own source resistors
set currents = ( v(xtop.xbias.rail) v(vdd) v(xtop.xbias.sa) v(xtop.xbias.sc) v(xtop.xbias.snl1) v(xtop.xbias.snl2) v(xtop.xbias.srep) v(xtop.xbias.ssw) v(xtop.xbias.slo) v(xtop.xbias.spre) v(xtop.xbias.sbuf) v(xtop.xbias.snvco) v(xtop.xlna.sp1) v(xtop.xlna.sp2) v(xtop.xlna.e2) i(vilna) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.emitter_a) v(xtop.xmixer.degen) v(xtop.xmixer.tail_source) v(xtop.xmixer.sink_source) v(xtop.xlobuf.tail_source) )
save $currents v(ref)

* Run from the conducting operating point for the settled values
tran 1n 1.75u 0 5n
wrdata settled.dat $currents
let supply = v(ref)[0]

* Ramp the supply from 0 V in 1 us
alter @vsup[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 1n 8u 0 5n
wrdata ramp.dat $currents

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

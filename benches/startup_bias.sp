EMEL bias start-up, LO quiet
* CPU time of one run at tt: 15 s on one thread, with the bias extracted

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

.control
set wr_singlescale
set wr_vecnames

* Bias currents as drops on their own source resistors
set currents = ( v(xtop.xbias.rail) v(vdd) v(xtop.xbias.sa) v(xtop.xbias.sc) v(xtop.xbias.snl1) v(xtop.xbias.snl2) v(xtop.xbias.srep) v(xtop.xbias.ssw) v(xtop.xbias.slo) v(xtop.xlna.sp1) v(xtop.xlna.sp2) v(xtop.xlna.e2) i(vilna) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.emitter_a) v(xtop.xmixer.degen) v(xtop.xmixer.tail_source) v(xtop.xmixer.sink_source) v(xtop.xlobuf.tail_source) )
save $currents v(ref)

* Run from the conducting operating point for the settled values
tran 1n 1.75u 0 5n
wrdata settled.dat $currents
let supply = v(ref)[0]

* Ramp the supply from 0 V in 1 us
alter @vsup[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 1n 8u 0 5n
wrdata ramp.dat $currents
.endc
.end

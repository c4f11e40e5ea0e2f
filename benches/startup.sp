EMEL start-up and HBT voltages
* CPU time of one run at tt: about 13 min (787 s, with a 2.8 us settled run) on one thread, with the bias and LNA extracted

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

* RF quiet, LO on
rsrc src 0 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vcc_lna vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

.control
set wr_singlescale
set wr_vecnames

* Bias currents as drops on their own source resistors
* Only labelled nets survive extraction, so no current is read from a device.
set currents = ( v(xtop.xbias.rail) v(vdd) v(xtop.xbias.sa) v(xtop.xbias.sc) v(xtop.xbias.snl1) v(xtop.xbias.snl2) v(xtop.xbias.srep) v(xtop.xbias.ssw) v(xtop.xbias.slo) v(xtop.xlna.sp1) v(xtop.xlna.sp2) v(xtop.xlna.e2) i(vilna) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.emitter_a) v(xtop.xmixer.degen) v(xtop.xmixer.tail_source) v(xtop.xmixer.sink_source) v(xtop.xlobuf.tail_source) )
save $currents

* HBT terminals, one set a group of units that share their nodes
save v(xtop.xbias.pa) v(xtop.xbias.pg) v(xtop.xbias.eb)
save v(xtop.xbias.ca) v(xtop.xbias.sg) v(xtop.xbias.ed)
save v(xtop.xlna.c1) v(rfin) v(xtop.lnaout) v(xtop.xlna.e2)
save v(xtop.irep) v(xtop.xmixer.replica_base) v(xtop.xmixer.replica_emitter)
save v(xtop.xmixer.fold) v(xtop.xmixer.base) v(xtop.xmixer.emitter_a) v(xtop.xmixer.emitter_b)
save v(xtop.xmixer.emitter_c) v(xtop.xmixer.emitter_d) v(xtop.xmixer.emitter_e) v(xtop.xmixer.emitter_f)
save v(xtop.xmixer.emitter_g) v(xtop.xmixer.emitter_h) v(xtop.xmixer.emitter_i) v(xtop.xmixer.emitter_j)
save v(ifout) v(xtop.lo_p) v(xtop.lo_n) v(xtop.xmixer.pair_emitter)
save v(xtop.xlobuf.base_p) v(xtop.xlobuf.base_n)
save v(xtop.xlobuf.pair_emitter) v(ref)

* Run from the conducting operating point for the settled values
tran 50p 1.75u 0 100p
wrdata settled.dat $currents
let supply = v(ref)[0]

* Ramp the supply from 0 V in 1 us
* The run ends at 8 us, because the limit falls 5 us after the ramp.
alter @vsup[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 50p 8u 0 200p
wrdata ramp.dat $currents

* Write the peak Vce and reverse Veb of every HBT group from t = 0
let vce_bias_qa = vecmax(v(xtop.xbias.pa))
let veb_bias_qa = vecmax(-v(xtop.xbias.pa))
let vce_bias_qb = vecmax(v(xtop.xbias.pg) - v(xtop.xbias.eb))
let veb_bias_qb = vecmax(v(xtop.xbias.eb) - v(xtop.xbias.pa))
let vce_bias_qc = vecmax(v(xtop.xbias.ca))
let veb_bias_qc = vecmax(-v(xtop.xbias.ca))
let vce_bias_qd = vecmax(v(xtop.xbias.sg) - v(xtop.xbias.ed))
let veb_bias_qd = vecmax(v(xtop.xbias.ed) - v(xtop.xbias.ca))
let vce_lna_q1 = vecmax(v(xtop.xlna.c1))
let veb_lna_q1 = vecmax(-v(rfin))
let vce_lna_q2 = vecmax(v(xtop.lnaout) - v(xtop.xlna.e2))
let veb_lna_q2 = vecmax(v(xtop.xlna.e2) - v(xtop.xlna.c1))
let vce_mixer_qr = vecmax(v(xtop.irep) - v(xtop.xmixer.replica_emitter))
let veb_mixer_qr = vecmax(v(xtop.xmixer.replica_emitter) - v(xtop.xmixer.replica_base))
let vce_mixer_q3a = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_a))
let veb_mixer_q3a = vecmax(v(xtop.xmixer.emitter_a) - v(xtop.xmixer.base))
let vce_mixer_q3b = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_b))
let veb_mixer_q3b = vecmax(v(xtop.xmixer.emitter_b) - v(xtop.xmixer.base))
let vce_mixer_q3c = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_c))
let veb_mixer_q3c = vecmax(v(xtop.xmixer.emitter_c) - v(xtop.xmixer.base))
let vce_mixer_q3d = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_d))
let veb_mixer_q3d = vecmax(v(xtop.xmixer.emitter_d) - v(xtop.xmixer.base))
let vce_mixer_q3e = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_e))
let veb_mixer_q3e = vecmax(v(xtop.xmixer.emitter_e) - v(xtop.xmixer.base))
let vce_mixer_q3f = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_f))
let veb_mixer_q3f = vecmax(v(xtop.xmixer.emitter_f) - v(xtop.xmixer.base))
let vce_mixer_q3g = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_g))
let veb_mixer_q3g = vecmax(v(xtop.xmixer.emitter_g) - v(xtop.xmixer.base))
let vce_mixer_q3h = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_h))
let veb_mixer_q3h = vecmax(v(xtop.xmixer.emitter_h) - v(xtop.xmixer.base))
let vce_mixer_q3i = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_i))
let veb_mixer_q3i = vecmax(v(xtop.xmixer.emitter_i) - v(xtop.xmixer.base))
let vce_mixer_q3j = vecmax(v(xtop.xmixer.fold) - v(xtop.xmixer.emitter_j))
let veb_mixer_q3j = vecmax(v(xtop.xmixer.emitter_j) - v(xtop.xmixer.base))
let vce_mixer_q4 = vecmax(v(ifout) - v(xtop.xmixer.pair_emitter))
let veb_mixer_q4 = vecmax(v(xtop.xmixer.pair_emitter) - v(xtop.lo_p))
let vce_mixer_q5 = vecmax(v(vdd) - v(xtop.xmixer.pair_emitter))
let veb_mixer_q5 = vecmax(v(xtop.xmixer.pair_emitter) - v(xtop.lo_n))
let vce_lobuf_qp = vecmax(v(xtop.lo_n) - v(xtop.xlobuf.pair_emitter))
let veb_lobuf_qp = vecmax(v(xtop.xlobuf.pair_emitter) - v(xtop.xlobuf.base_p))
let vce_lobuf_qn = vecmax(v(xtop.lo_p) - v(xtop.xlobuf.pair_emitter))
let veb_lobuf_qn = vecmax(v(xtop.xlobuf.pair_emitter) - v(xtop.xlobuf.base_n))
print vce_bias_qa vce_bias_qb vce_bias_qc vce_bias_qd vce_lna_q1 vce_lna_q2 vce_mixer_qr vce_mixer_q3a vce_mixer_q3b vce_mixer_q3c vce_mixer_q3d vce_mixer_q3e vce_mixer_q3f vce_mixer_q3g vce_mixer_q3h vce_mixer_q3i vce_mixer_q3j vce_mixer_q4 vce_mixer_q5 vce_lobuf_qp vce_lobuf_qn > vce.txt
print veb_bias_qa veb_bias_qb veb_bias_qc veb_bias_qd veb_lna_q1 veb_lna_q2 veb_mixer_qr veb_mixer_q3a veb_mixer_q3b veb_mixer_q3c veb_mixer_q3d veb_mixer_q3e veb_mixer_q3f veb_mixer_q3g veb_mixer_q3h veb_mixer_q3i veb_mixer_q3j veb_mixer_q4 veb_mixer_q5 veb_lobuf_qp veb_lobuf_qn > veb.txt
.endc
.end

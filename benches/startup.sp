EMEL start-up and HBT voltages
* CPU time of one run at tt: about 9.5 min (563 s, with its post-processing) on one thread

.include $ROOT/circuits/emel_top.sp
.include $ROOT/benches/ports.sp

* Supply, steady for the settled run
vsup vdd 0 pwl(0 {vdd} 20u {vdd})
vref ref 0 {vdd}

* RF quiet, LO on
rsrc src 0 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vdd vdd vdd vdd 0 rfin lop lon ifout emel_top

.control
set wr_singlescale
set wr_vecnames

* Bias currents
* Each is a branch that carries no LO or RF.
save @n.xtop.xbias.xmpa.nsg13_hv_pmos[ids] @n.xtop.xbias.xmpc.nsg13_hv_pmos[ids]
save @n.xtop.xbias.xmnl1.nsg13_hv_nmos[ids] @n.xtop.xbias.xmnl2.nsg13_hv_nmos[ids]
save @n.xtop.xbias.xmprep.nsg13_hv_pmos[ids] @n.xtop.xbias.xmpsw.nsg13_hv_pmos[ids]
save @n.xtop.xbias.xmplo.nsg13_hv_pmos[ids]
save @q.xtop.xlna.xq1a.qnpn13g2[ic] @q.xtop.xlna.xq2a.qnpn13g2[ic]
save @n.xtop.xlna.xmp1.nsg13_hv_pmos[ids] @n.xtop.xlna.xmp2.nsg13_hv_pmos[ids]
save @q.xtop.xmixer.xqr.qnpn13g2[ic] @q.xtop.xmixer.xq3a.qnpn13g2[ic]
save @n.xtop.xmixer.xmt.nsg13_hv_nmos[ids] @n.xtop.xmixer.xmb.nsg13_hv_pmos[ids]
save @n.xtop.xlobuf.xmt.nsg13_hv_nmos[ids]

* HBT terminals, one set a group of units that share their nodes
save v(xtop.xbias.pa) v(xtop.xbias.pg) v(xtop.xbias.eb)
save v(xtop.xbias.ca) v(xtop.xbias.sg) v(xtop.xbias.ed)
save v(xtop.xlna.c1) v(rfin) v(xtop.lnaout) v(xtop.xlna.e2)
save v(xtop.irep) v(xtop.xmixer.replica_base) v(xtop.xmixer.replica_emitter)
save v(xtop.xmixer.fold) v(xtop.xmixer.base) v(xtop.xmixer.emitter_a) v(xtop.xmixer.emitter_b)
save v(xtop.xmixer.emitter_c) v(xtop.xmixer.emitter_d) v(xtop.xmixer.emitter_e) v(xtop.xmixer.emitter_f)
save v(xtop.xmixer.emitter_g) v(xtop.xmixer.emitter_h) v(xtop.xmixer.emitter_i) v(xtop.xmixer.emitter_j)
save v(ifout) v(xtop.lo_p) v(xtop.lo_n) v(xtop.xmixer.pair_emitter) v(vdd)
save v(xtop.xlobuf.base_p) v(xtop.xlobuf.base_n)
save v(xtop.xlobuf.pair_emitter) v(ref)

* Run from the conducting operating point for the settled values
tran 50p 2.8u 0 100p
wrdata settled.dat @n.xtop.xbias.xmpa.nsg13_hv_pmos[ids] @n.xtop.xbias.xmpc.nsg13_hv_pmos[ids] @n.xtop.xbias.xmnl1.nsg13_hv_nmos[ids] @n.xtop.xbias.xmnl2.nsg13_hv_nmos[ids] @n.xtop.xbias.xmprep.nsg13_hv_pmos[ids] @n.xtop.xbias.xmpsw.nsg13_hv_pmos[ids] @n.xtop.xbias.xmplo.nsg13_hv_pmos[ids] @q.xtop.xlna.xq1a.qnpn13g2[ic] @q.xtop.xlna.xq2a.qnpn13g2[ic] @n.xtop.xlna.xmp1.nsg13_hv_pmos[ids] @n.xtop.xlna.xmp2.nsg13_hv_pmos[ids] @q.xtop.xmixer.xqr.qnpn13g2[ic] @q.xtop.xmixer.xq3a.qnpn13g2[ic] @n.xtop.xmixer.xmt.nsg13_hv_nmos[ids] @n.xtop.xmixer.xmb.nsg13_hv_pmos[ids] @n.xtop.xlobuf.xmt.nsg13_hv_nmos[ids]
let supply = v(ref)[0]

* Ramp the supply from 0 V in 1 us
alter @vsup[pwl] = [ 0 0 1u $&supply 20u $&supply ]
tran 50p 12u 0 200p
wrdata ramp.dat @n.xtop.xbias.xmpa.nsg13_hv_pmos[ids] @n.xtop.xbias.xmpc.nsg13_hv_pmos[ids] @n.xtop.xbias.xmnl1.nsg13_hv_nmos[ids] @n.xtop.xbias.xmnl2.nsg13_hv_nmos[ids] @n.xtop.xbias.xmprep.nsg13_hv_pmos[ids] @n.xtop.xbias.xmpsw.nsg13_hv_pmos[ids] @n.xtop.xbias.xmplo.nsg13_hv_pmos[ids] @q.xtop.xlna.xq1a.qnpn13g2[ic] @q.xtop.xlna.xq2a.qnpn13g2[ic] @n.xtop.xlna.xmp1.nsg13_hv_pmos[ids] @n.xtop.xlna.xmp2.nsg13_hv_pmos[ids] @q.xtop.xmixer.xqr.qnpn13g2[ic] @q.xtop.xmixer.xq3a.qnpn13g2[ic] @n.xtop.xmixer.xmt.nsg13_hv_nmos[ids] @n.xtop.xmixer.xmb.nsg13_hv_pmos[ids] @n.xtop.xlobuf.xmt.nsg13_hv_nmos[ids]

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

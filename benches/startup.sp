EMEL start-up and HBT voltages
* CPU time of one run at tt: about 6.8 min (406 s) on one thread, with the bias and LNA extracted,
* measured while other runs loaded the machine; each run logs its own

* KLU solves the extracted netlists' larger matrices about a third faster.
.option klu

.include $ROOT/circuits/emel_top.sp
.include $ROOT/circuits/emel_bias.sp
.include $ROOT/circuits/emel_lna.sp
.include $ROOT/circuits/emel_mixer.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

* Supply, steady for the settled runs, with the LNA's ammeter
vsup vdd 0 pwl(0 {vdd} 20u {vdd})
vref ref 0 {vdd}
vilna vdd vcc_lna 0

* RF quiet, LO quiet until the last run
* The LO sets a 100 ps step, so it runs only where it moves HBT voltages.
* The settling is timed on a ramp with the LO quiet and 5 ns steps. A second
* ramp with the LO on ends at 4 us, after the slowest corner has settled,
* because the LO's ripple on the fold adds 70 mV to Q3's Vce while
* Q3 is still starting.
.param lo_amplitude = 0
rsrc src 0 50
xrf src rfin vdd 0 rf_port
xlo lop lon vdd 0 lo_port amplitude={lo_amplitude}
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
* Only labelled nets survive extraction, so no current is read from a device.
set currents = ( v(xtop.xbias.rail) v(vdd) v(xtop.xbias.sa) v(xtop.xbias.sc) v(xtop.xbias.snl1) v(xtop.xbias.snl2) v(xtop.xbias.srep) v(xtop.xbias.ssw) v(xtop.xbias.slo) v(xtop.xbias.spre) v(xtop.xbias.sbuf) v(xtop.xbias.snvco) v(xtop.xlna.sp1) v(xtop.xlna.sp2) v(xtop.xlna.e2) i(vilna) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.emitter_a) v(xtop.xmixer.degen) v(xtop.xmixer.tail_source) v(xtop.xmixer.sink_source) v(xtop.xlobuf.tail_source) )

* HBT terminals, as listed in the post script's groups
set terminals = ( v(vdd) v(xtop.xbias.pa) v(xtop.xbias.pg) v(xtop.xbias.eb) v(xtop.xbias.ca) v(xtop.xbias.sg) v(xtop.xbias.ed) v(xtop.xlna.c1) v(rfin) v(xtop.lnaout) v(xtop.xlna.e2) v(xtop.irep) v(xtop.xmixer.replica_base) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.fold) v(xtop.xmixer.base) v(xtop.xmixer.emitter_a) v(xtop.xmixer.emitter_b) v(xtop.xmixer.emitter_c) v(xtop.xmixer.emitter_d) v(xtop.xmixer.emitter_e) v(xtop.xmixer.emitter_f) v(xtop.xmixer.emitter_g) v(xtop.xmixer.emitter_h) v(xtop.xmixer.emitter_i) v(xtop.xmixer.emitter_j) v(ifout) v(xtop.lo_p) v(xtop.lo_n) v(xtop.xmixer.pair_emitter) v(xtop.xlobuf.base_p) v(xtop.xlobuf.base_n) v(xtop.xlobuf.pair_emitter) )
save $currents $terminals v(ref)

* Run from the conducting operating point for the settled values
tran 1n 1.75u 0 5n
wrdata settled.dat $currents
let supply = v(ref)[0]
set supply = "$&supply"

* Ramp the supply from 0 V in 1 us
* The run ends at 8 us, because the limit falls 5 us after the ramp.
alter @vsup[pwl] = [ 0 0 1u $supply 20u $supply ]
tran 1n 8u 0 5n
wrdata ramp.dat $currents
wrdata ramp_hbt.dat $terminals

* Ramp again with the LO on
* reset rebuilds the circuit with the new amplitude, so the ramp is set again.
alterparam lo_amplitude = 0.1
reset
alter @vsup[pwl] = [ 0 0 1u $supply 20u $supply ]
tran 50p 4u 0 100p
wrdata ramp_lo.dat $currents
wrdata ramp_lo_hbt.dat $terminals

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

EMEL power-down, wake-up and HBT voltages, LO quiet
* CPU time of one run at tt: 55 s in the CI run of commit 51e714e, with every block extracted; each run logs its own

* KLU solves the extracted netlists' larger matrices about a third faster.
.option klu

.include $ROOT/circuits/emel_top.sp
.include $ROOT/circuits/emel_bias.sp
.include $ROOT/circuits/emel_lna.sp
.include $ROOT/circuits/emel_mixer.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

* Supply and block ammeters
vsup vdd 0 pwl(0 {vdd} 40u {vdd})
vref ref 0 {vdd}
vilna vdd vcc_lna 0
vimix vdd vcc_mix 0
vilo vdd vcc_lo 0
vibias vdd vcc_bias 0

* Drive pd from the supply through 5 ns edges
* Off at 1.8 us, first wake at 7.8 us, off again at 14 us, second wake at
* 16 us. Each wake is watched for 6 us, past the 5 us limit.
vpdctl pdctl 0 pwl(0 0 1.8u 0 1.805u 1 7.8u 1 7.805u 0 14u 0 14.005u 1 16u 1 16.005u 0)
bpd pd 0 v = v(vdd) * v(pdctl)

* RF and LO quiet
rsrc src 0 50
xrf src rfin vdd 0 rf_port
rlop lop 0 50
rlon lon 0 50
xif ifout load vdd 0 if_port

xtop vcc_lna vcc_mix vcc_lo vcc_bias 0 rfin lop lon ifout pd emel_top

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
set currents = ( v(xtop.xbias.rail) v(xtop.xbias.sa) v(xtop.xbias.sc) v(xtop.xbias.snl1) v(xtop.xbias.snl2) v(xtop.xbias.srep) v(xtop.xbias.ssw) v(xtop.xbias.slo) v(xtop.xbias.spre) v(xtop.xbias.sbuf) v(xtop.xbias.snvco) v(vdd) v(xtop.xlna.sp1) v(xtop.xlna.sp2) v(xtop.xlna.e2) i(vilna) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.emitter_a) v(xtop.xmixer.degen) v(xtop.xmixer.tail_source) v(xtop.xmixer.sink_source) v(xtop.xlobuf.tail_source) )
save $currents v(ref) v(pd) i(vimix) i(vilo) i(vibias) v(load) v(src)

* HBT terminals, as listed in the post script's groups
set terminals = ( v(vdd) v(xtop.xbias.pa) v(xtop.xbias.pg) v(xtop.xbias.eb) v(xtop.xbias.ca) v(xtop.xbias.sg) v(xtop.xbias.ed) v(xtop.xlna.c1) v(rfin) v(xtop.lnaout) v(xtop.xlna.e2) v(xtop.irep) v(xtop.xmixer.replica_base) v(xtop.xmixer.replica_emitter) v(xtop.xmixer.fold) v(xtop.xmixer.base) v(xtop.xmixer.emitter_a) v(xtop.xmixer.emitter_b) v(xtop.xmixer.emitter_c) v(xtop.xmixer.emitter_d) v(xtop.xmixer.emitter_e) v(xtop.xmixer.emitter_f) v(xtop.xmixer.emitter_g) v(xtop.xmixer.emitter_h) v(xtop.xmixer.emitter_i) v(xtop.xmixer.emitter_j) v(ifout) v(xtop.lo_p) v(xtop.lo_n) v(xtop.xmixer.pair_emitter) v(xtop.xlobuf.base_p) v(xtop.xlobuf.base_n) v(xtop.xlobuf.pair_emitter) )
save $terminals

* Run from the conducting operating point through both wakes
tran 1n 22.2u 0 5n
let supply = v(ref)[0]

* Sum the pins' current less what flows out into the bench's coupling capacitors
* The 220 pF at the IF port recharges through the 10 kohm load for about
* 10 us after pd rises, so its current (v(load) on 600 ohm) is taken out, and
* so is the RF port's (v(src) on 50 ohm), rather than holding pd high that long.
* Only outflow counts, because charge that a capacitor returns through a base
* lowers no pin's current.
let if_outflow = (v(load) + abs(v(load))) / 1200
let rf_outflow = (v(src) + abs(v(src))) / 100
let off_current = i(vilna) + i(vimix) + i(vilo) + i(vibias) - if_outflow - rf_outflow
wrdata cycle.dat $currents v(pd) off_current
wrdata cycle_hbt.dat $terminals

* Ramp the supply from 0 V in 1 us with pd high, then wake at 7 us
* The hold after the ramp lasts 6 us, as the others do, because 2 us after
* the ramp the pins still carry about 0.5 uA of charging current.
alter @vsup[pwl] = [ 0 0 1u $&supply 40u $&supply ]
alter @vpdctl[pwl] = [ 0 1 7u 1 7.005u 0 ]
tran 1n 13.2u 0 5n
let if_outflow = (v(load) + abs(v(load))) / 1200
let rf_outflow = (v(src) + abs(v(src))) / 100
let off_current = i(vilna) + i(vimix) + i(vilo) + i(vibias) - if_outflow - rf_outflow
wrdata ramp.dat $currents v(pd) off_current
wrdata ramp_hbt.dat $terminals

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

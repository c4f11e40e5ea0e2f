EMEL VCO wake from power-down
* CPU time of one run at tt: 51.7 s on one thread beside other runs (load near 8),
* not yet timed on an idle machine; each run logs its own

.include $ROOT/circuits/emel_vco.sp
.include $ROOT/circuits/emel_vcobuf.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

* Supply, one ammeter a block
vsup vdd 0 {vdd}
vivco vdd vcc_vco 0
vibuf vdd vcc_buf 0
vilo vdd vcc_lo 0

* Power-down, falling at 0.2 us in 50 ns
vpdsrc pdsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.25u 0)
rpd pdsrc pd 1k

* References until the bias has ivco and ibuf
* Bench sources stand in for emel_bias and follow pd, as the bias's outputs
* do when it is already awake. ivco sinks out of the VCO's diode and ibuf is
* fed from the buffer's own pin.
iivco ib_vco 0 pwl(0 0 0.2u 0 0.25u 4u)
iibuf vcc_buf ib_buf pwl(0 0 0.2u 0 0.25u 4u)
iilo vcc_lo ib_lo 6u

* Band 00 with vtune at 0.2 V
* The top band at its low end has the least loop gain of the four.
vband1 band1 0 0
vband0 band0 0 0
vtsrc vtsrc 0 0.2
rtune vtsrc vtune 2k
ctune vtune 0 20p

* Tank noise from t = 0
* 1.3 pA/sqrt(Hz), the tank's 4kT/R_p, as a held Gaussian: a sample each
* 1 ns of 29 nA rms gives 2 sigma^2 T one-sided.
inoise tank_p tank_n dc 0 trrandom(2 1n 0 29n 0)

xtank tank_p tank_n vdd 0 tank_port
xvco vcc_vco 0 tank_p tank_n vtune band1 band0 ib_vco pd emel_vco
xbuf vcc_buf 0 tank_p tank_n lo_p lo_n ib_buf pd emel_vcobuf

* Loads, emel_lobuf and the prescaler's 100 fF a side
xlobuf vcc_lo 0 lo_p lo_n lo_out_p lo_out_n ib_lo emel_lobuf
cprep lo_p 0 100f
cpren lo_n 0 100f

.control
set wr_singlescale
set wr_vecnames
set rndseed = 7

* Hold the varactors' well diodes at 27 C
* The kit's well diode has vj = 0.1 V, which the diode's temperature update
* takes below zero above about 50 C, and the transient then stops at its
* first point.
alter @d.xvco.xv1.dsubw[temp] = 27
alter @d.xvco.xv2.dsubw[temp] = 27
alter @d.xvco.xv3.dsubw[temp] = 27
alter @d.xvco.xv4.dsubw[temp] = 27
alter @d.xvco.xv5.dsubw[temp] = 27
alter @d.xvco.xv6.dsubw[temp] = 27
alter @d.xvco.xv7.dsubw[temp] = 27
alter @d.xvco.xv8.dsubw[temp] = 27
alter @d.xvco.xv9.dsubw[temp] = 27
alter @d.xvco.xv10.dsubw[temp] = 27
alter @d.xvco.xv11.dsubw[temp] = 27

save v(tank_p) v(tank_n) v(pd) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter)

* 50 ps steps at most, as in vco_tune
tran 0.1n 2.4u 0 50p
wrdata vco_wake.dat v(tank_p) v(tank_n) v(pd) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter)

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

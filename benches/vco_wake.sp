EMEL VCO wake from power-down
* CPU time of one run at tt: 114 s on one thread beside other runs (load near
* 8); each run logs its own

* KLU solves the extracted bias's matrix about a quarter faster here.
.option klu

.include $ROOT/circuits/emel_bias.sp
.include $ROOT/circuits/emel_vco.sp
.include $ROOT/circuits/emel_vcobuf.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

* Supply, one ammeter a block
vsup vdd 0 {vdd}
vivco vdd vcc_vco 0
vibuf vdd vcc_buf 0
vilo vdd vcc_lo 0
vibias vdd vcc_bias 0

* Power-down, falling at 50 ns in 5 ns
* The tank's noise has built up to its thermal level by then.
vpdsrc pdsrc 0 pwl(0 {vdd} 50n {vdd} 55n 0)
rpd pdsrc pd 1k

* Bias, asleep until pd falls
* The front end's references are tied off and ipre feeds a stand-in for the
* prescaler's diode.
xbias vcc_bias 0 vcc_bias vcc_bias 0 0 ib_lo pd ib_vco ib_buf ipre emel_bias
xdpre ipre ipre 0 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.8e-12 ad=10.8e-12 ps=46.8u pd=46.8u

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

* Run through the bias's wake and the oscillator's growth
* Steps of 100 ps at most read the wake 20 ns later than 50 ps steps and the
* amplitude 4% lower. Steps of 200 ps read the same wake but lose a fifth of
* the amplitude.
tran 0.1n 1.7u 0 100p
wrdata vco_wake.dat v(tank_p) v(tank_n) v(pd) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter)

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

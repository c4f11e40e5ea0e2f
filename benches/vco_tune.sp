EMEL VCO tuning, amplitude and current over the four bands
* CPU time of one run at tt: 116 s on one thread beside other runs (load near 8),
* not yet timed on an idle machine; each run logs its own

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

* Bias
* ivco sinks out of the VCO's own diode, so the VCO's ammeter holds its
* reference, and ibuf's ammeter is added to the buffer's. The references
* that the front end takes are tied off.
vibias vdd vcc_bias 0
xbias vcc_bias 0 vcc_bias vcc_bias 0 0 ib_lo pd ib_vco ibuf_out ipre emel_bias
vmbuf ibuf_out ib_buf 0
xdpre ipre ipre 0 0 sg13_hv_nmos w=40u l=1u ng=4 as=10.8e-12 ad=10.8e-12 ps=46.8u pd=46.8u

* Band bits and vtune at loop speed
* The oscillator starts in band 00 with vtune high, at the top of the top
* band. Each band is held at vtune high, vtune then falls in band 01 at about
* 0.7 V/us, where the tuning gain is read at 210.7 MHz, and each band is held
* again at vtune low. The band bits change in 50 ns ramps, each followed by a
* 0.45 us hold. The post script reads the same schedule and checks the levels.
.param high = {vdd - 0.2}
vb0src b0src 0 pwl(0 0 0.6u 0 0.65u {vdd} 1.1u {vdd} 1.15u 0 1.6u 0 1.65u {vdd} 4.1u {vdd} 4.15u 0 5.1u 0 5.15u {vdd})
vb1src b1src 0 pwl(0 0 1.1u 0 1.15u {vdd} 2.1u {vdd} 2.15u 0 4.6u 0 4.65u {vdd})
rb0 b0src band0 1k
rb1 b1src band1 1k
vtsrc vtsrc 0 pwl(0 {high} 2.3u {high} 3.8u 0.2)

* Loop filter's output
* 2 kohm and 20 pF stand in for the filter's last pole.
rtune vtsrc vtune 2k
ctune vtune 0 20p
vpd pd 0 0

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
* first point. The diode sits between vtune and the substrate.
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

save v(tank_p) v(tank_n) v(vtune) v(band0) v(band1) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter) v(lo_out_p) v(lo_out_n) v(xlobuf.base_p) v(xlobuf.base_n) v(xlobuf.pair_emitter) i(vivco) i(vibuf) i(vmbuf)

* 50 ps steps at most keep the frequency within about 0.3% at 265 MHz.
tran 0.1n 5.6u 0 50p
wrdata vco_tune.dat v(tank_p) v(tank_n) v(vtune) v(band0) v(band1) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter) v(lo_out_p) v(lo_out_n) v(xlobuf.base_p) v(xlobuf.base_n) v(xlobuf.pair_emitter) i(vivco) i(vibuf) i(vmbuf)

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

EMEL VCO tuning, amplitude and current over the four bands
* CPU time of one run at tt: 52.5 s on one thread of an idle machine (76 s beside
* other runs); each run logs its own

.include $ROOT/circuits/emel_vco.sp
.include $ROOT/circuits/emel_vcobuf.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

* Supply, one ammeter a block
vsup vdd 0 {vdd}
vivco vdd vcc_vco 0
vibuf vdd vcc_buf 0
vilo vdd vcc_lo 0

* References until the bias has ivco and ibuf
* ivco sinks out of the VCO's diode and ibuf is fed from the buffer's own pin,
* so each ammeter holds its block's reference.
iivco ib_vco 0 4u
iibuf vcc_buf ib_buf 4u
iilo vcc_lo ib_lo 6u

* Band bits and vtune, one band a microsecond
* The oscillator starts in band 0 (band1 and band0 low) with vtune at 0.2 V.
* In each band vtune steps through four levels from 0.2 V to vcc less 0.2 V,
* 0.25 us each, the last 0.17 us of which are measured.
.param step = {(vdd - 0.4) / 3}
vb0src b0src 0 pwl(0 0 1.3u 0 1.305u {vdd} 2.3u {vdd} 2.305u 0 3.3u 0 3.305u {vdd})
vb1src b1src 0 pwl(0 0 2.3u 0 2.305u {vdd})
rb0 b0src band0 1k
rb1 b1src band1 1k
vtsrc vtsrc 0 pwl(0 0.2
+ 0.55u 0.2 0.555u {0.2 + step} 0.8u {0.2 + step} 0.805u {0.2 + 2 * step} 1.05u {0.2 + 2 * step} 1.055u {vdd - 0.2}
+ 1.3u {vdd - 0.2} 1.305u 0.2
+ 1.55u 0.2 1.555u {0.2 + step} 1.8u {0.2 + step} 1.805u {0.2 + 2 * step} 2.05u {0.2 + 2 * step} 2.055u {vdd - 0.2}
+ 2.3u {vdd - 0.2} 2.305u 0.2
+ 2.55u 0.2 2.555u {0.2 + step} 2.8u {0.2 + step} 2.805u {0.2 + 2 * step} 3.05u {0.2 + 2 * step} 3.055u {vdd - 0.2}
+ 3.3u {vdd - 0.2} 3.305u 0.2
+ 3.55u 0.2 3.555u {0.2 + step} 3.8u {0.2 + step} 3.805u {0.2 + 2 * step} 4.05u {0.2 + 2 * step} 4.055u {vdd - 0.2})
rtune vtsrc vtune 1k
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

save v(tank_p) v(tank_n) v(vtune) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter) v(lo_out_p) v(lo_out_n) v(xlobuf.base_p) v(xlobuf.base_n) v(xlobuf.pair_emitter) i(vivco) i(vibuf)

* 50 ps steps at most keep the frequency within about 0.3% at 265 MHz.
tran 0.1n 4.3u 0 50p
wrdata vco_tune.dat v(tank_p) v(tank_n) v(vtune) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter) v(lo_out_p) v(lo_out_n) v(xlobuf.base_p) v(xlobuf.base_n) v(xlobuf.pair_emitter) i(vivco) i(vibuf)

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

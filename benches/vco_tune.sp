EMEL VCO tuning, amplitude and current over the four bands
* CPU time of one run at tt: 516 s on one thread beside other runs (load 8 to
* 11), where the 5.6 us schedule took 793 s; each run logs its own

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
* band, and is held 0.55 us. Bands 10, 11 and 01 follow at vtune high, then
* vtune falls in band 01 over 1.3 us (0.7 to 0.85 V/us), where the tuning
* gain is read at 210.7 MHz, and bands 01, 00, 10 and 11 are held at vtune
* low. Each band change is a 50 ns ramp of one bit followed by 0.3 us, by
* which the frequency has settled within 0.05% and the amplitude within 2%.
* The post script reads the same schedule and checks the levels.
.param high = {vdd - 0.2}
vb0src b0src 0 pwl(0 0 0.9u 0 0.95u {vdd} 3.2u {vdd} 3.25u 0 3.9u 0 3.95u {vdd})
vb1src b1src 0 pwl(0 0 0.55u 0 0.6u {vdd} 1.25u {vdd} 1.3u 0 3.55u 0 3.6u {vdd})
rb0 b0src band0 1k
rb1 b1src band1 1k
vtsrc vtsrc 0 pwl(0 {high} 1.6u {high} 2.9u 0.2)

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

* Steps of 50 ps at most
* Against 25 ps steps they read 262 MHz 0.2% low (0.27% against the limit of
* shrinking steps) and its amplitude 1.6% low. The frequency error shrinks
* with the frequency squared, to about 0.12% at 175 MHz, and the post script
* raises f_low by 0.2% for it. Larger steps are not safe here, because the
* noise source's breakpoint each 1 ns restarts the integration at first
* order: 70 ps steps read 262 MHz 0.45% low and 100 ps steps 0.2% or 0.9%
* low, and its amplitude 1% or 10% low, depending on the solver.
tran 0.1n 4.25u 0 50p
wrdata vco_tune.dat v(tank_p) v(tank_n) v(vtune) v(band0) v(band1) v(lo_p) v(lo_n) v(xbuf.base_p) v(xbuf.base_n) v(xbuf.pair_emitter) v(lo_out_p) v(lo_out_n) v(xlobuf.base_p) v(xlobuf.base_n) v(xlobuf.pair_emitter) i(vivco) i(vibuf) i(vmbuf)

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

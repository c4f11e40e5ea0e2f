EMEL prescaler counting the VCO
* CPU time of one run at tt: 125 s on one thread beside other runs (load near
* 11), 0.87 of a conv run at tt timed beside it (143 s); each run logs its own

.include $ROOT/circuits/emel_bias.sp
.include $ROOT/circuits/emel_vco.sp
.include $ROOT/circuits/emel_vcobuf.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/circuits/emel_prescaler.sp
.include $ROOT/benches/ports.sp

* Supply, one ammeter a block
vsup vdd 0 {vdd}
vibias vdd vcc_bias 0
vivco vdd vcc_vco 0
vilo vdd vcc_lo 0
vpd pd 0 0

* Prescaler supply
* It rises in 5 ns after the operating point. With the prescaler powered and
* fed from ipre, every operating point method fails (a NaN in the HBTs'
* self-heating, then a time step too small), though it converges with the
* prescaler unpowered or fed from an ideal 10 uA. The other blocks start at
* full supply.
vipre vpre vcc_pre 0
vpresrc vpre 0 pwl(0 0 1n 0 6n {vdd})

* Bias
* The front end's references are tied off. ipre reaches the prescaler through
* its own ammeter, so the prescaler's current holds its reference.
xbias vcc_bias 0 vcc_bias vcc_bias 0 0 ilo pd ivco ibuf ipre_line emel_bias
vmpre ipre_line ipre 0

* Band bits and vtune
* The first run is in band 11 with vtune at 0 V, the lowest frequency. The
* second, with high set, is in band 00 with vtune at vcc, the highest.
vhigh high 0 0
btsrc vtsrc 0 v = v(vdd) * v(high)
bb1 b1src 0 v = v(vdd) * (1 - v(high))
bb0 b0src 0 v = v(vdd) * (1 - v(high))
rtune vtsrc vtune 10k
rb1 b1src band1 1k
rb0 b0src band0 1k

* Start the oscillator with 0.3 pC across the tank
ikick tank_p tank_n pulse(0 150u 1n 0.1n 0.1n 2n 1)

xtank tank_p tank_n vdd 0 tank_port
xvco vcc_vco 0 tank_p tank_n vtune band1 band0 ivco pd emel_vco
xbuf vcc_vco 0 tank_p tank_n buf_p buf_n ibuf pd emel_vcobuf
xlobuf vcc_lo 0 buf_p buf_n lo_p lo_n ilo emel_lobuf
xcwlop lo_p 0 cparasitic c=30f
xcwlon lo_n 0 cparasitic c=30f
xpre vcc_pre 0 buf_p buf_n mc fdiv ipre pd emel_prescaler
cfdiv fdiv 0 0.5p

* Swallow counter stand-in
* Registers clocked by fdiv's rising edge shift start in, so stage k rises at
* the k-th fdiv edge after start. mc set after an edge commands the period
* after the next edge. The first run's periods are 16, 16, 17, 17. In the
* second, swallow makes them 16, 16, 17, 16, 17, 17, so that mc also moves on
* consecutive edges. start waits until 30 ns, past the fdiv pulse that the
* prescaler's supply ramp makes (it ends near 24 ns at slow_cold).
vstart start 0 pwl(0 0 29n 0 30n 1)
vfixed fixed 0 0
acount [fdiv start high fixed] [fdiv_d start_d swallow_d fixed_d] bridge_in
astage1 start_d fdiv_d fixed_d fixed_d stage1 stage1_n register
astage2 stage1 fdiv_d fixed_d fixed_d stage2 stage2_n register
astage3 stage2 fdiv_d fixed_d fixed_d stage3 stage3_n register
astage4 stage3 fdiv_d fixed_d fixed_d stage4 stage4_n register
agate_single [stage3 stage4_n swallow_d] single_n nand
agate_mc [stage2 single_n] mc_d and
aout [mc_d] [mc_unit] bridge_out
bmc mc_emf 0 v = v(vdd) * v(mc_unit)
rmc mc_emf mc 1k
.model bridge_in adc_bridge(in_low=0.5 in_high=0.8)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model and d_and
.model nand d_nand
.model register d_dff(ic=0)

.control
set wr_singlescale
set wr_vecnames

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

save v(vdd) v(start) v(tank_p) v(tank_n) v(fdiv) v(mc) i(vipre) i(vmpre)

* Lowest band, mc held low then high
* Each run stops once the slowest corner has passed its last counted edge
* (the first edge after start, then 66 or 99 tank cycles) by a tank cycle.
* 200 ps steps at most give the same counts as 100 ps, with the tank about
* 0.8% slower in the low band and 0.5% in the high one.
tran 200p 520n 0 200p
let vin = v(tank_p) - v(tank_n)
let idd = i(vipre) + i(vmpre)
wrdata low.dat vin v(fdiv) v(mc) idd v(vdd) v(start)

* Highest band, mc also switched on consecutive edges
alter vhigh dc = 1
tran 200p 480n 0 200p
let vin = v(tank_p) - v(tank_n)
let idd = i(vipre) + i(vmpre)
wrdata high.dat vin v(fdiv) v(mc) idd v(vdd) v(start)

* Log the run's CPU time
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

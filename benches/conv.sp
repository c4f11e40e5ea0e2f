EMEL conversion gain and supply current
* CPU time of one run at tt: 112 s on one thread of an idle machine, with every block extracted
* (98.5 s with the mixer and LO buffer on their schematics); each run logs its own

* KLU solves the extracted netlists' larger matrices about a third faster.
* benches/chain.tcl runs the deck once more without it if the operating
* point fails, as it does in some mismatch samples at slow process, 70 C
* and 1.3 V.
.option klu

.include $ROOT/circuits/emel_top.sp
.include $ROOT/benches/ports.sp

* Supply, one ammeter a block
vsup vdd 0 {vdd}
vilna vdd vcc_lna 0
vimix vdd vcc_mix 0
vilo vdd vcc_lo 0
vibias vdd vcc_bias 0

* RF at -60 dBm available, 200 MHz
vemf emf 0 dc 0 sin(0 0.63246m 200meg)
rsrc emf src 50
xrf src rfin vdd 0 rf_port

xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vcc_lna vcc_mix vcc_lo vcc_bias 0 rfin lop lon ifout 0 emel_top

.control
set wr_singlescale
set wr_vecnames
save v(load) i(vilna) i(vimix) i(vilo) i(vibias)

* Run from the operating point; the window opens at 0.53 us, after the couplings
* The start keeps 200 MHz, 210.7 MHz and the IF within 0.03 cycles of whole
* periods from 1 us, where the window opened before, so the LO's leakage into
* every DFT window keeps its phase.
tran 20p 1.745u 0.52u 100p
wrdata conv.dat v(load) i(vilna) i(vimix) i(vilo) i(vibias)

* Log the run's CPU time, the unit of the CI budget
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end

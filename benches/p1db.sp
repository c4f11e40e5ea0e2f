EMEL input 1 dB compression
* CPU time of one run at tt: about 5 min (300 s) on one thread, with the bias and LNA extracted,
* measured with the first window at 1 us, before the run was cut by an eighth

* KLU solves the extracted netlists' larger matrices about a third faster.
* benches/chain.tcl runs the deck once more without it if the operating
* point fails, as it does in some mismatch samples at slow process, 70 C
* and 1.3 V.
.option klu

.include $ROOT/circuits/emel_top.sp
.include $ROOT/benches/ports.sp

vsup vdd 0 {vdd}

* RF EMF stepped through four levels in one run
* -60 dBm first, for the small-signal reference, then -47, -44.5 and -42 dBm;
* each later level settles for 0.3 us before a window of 3 IF periods, which
* reads its gain within 0.01 dB of the 13-period window at these levels.
vamp amp 0 pwl(0 0.63246m 1.745u 0.63246m 1.746u 2.8251m 2.326u 2.8251m
+ 2.327u 3.7673m 2.907u 3.7673m 2.908u 5.0238m 3.495u 5.0238m)
bemf emf 0 v = v(amp)*sin(2*pi*200e6*time)
rsrc emf src 50
xrf src rfin vdd 0 rf_port

xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

.control
set wr_singlescale
set wr_vecnames
save v(load)
tran 20p 3.495u 0.52u 100p
wrdata p1db.dat v(load)
.endc
.end

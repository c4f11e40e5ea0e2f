EMEL conversion gain over temperature
* CPU time of one run at tt: about 10 min (589 s) on one thread, with the bias and LNA extracted,
* measured with the windows at 1 us, before each run was cut by a fifth

* KLU solves the extracted netlists' larger matrices about a third faster.
* benches/chain.tcl runs the deck once more without it if the operating
* point fails, as it does in some mismatch samples at slow process, 70 C
* and 1.3 V.
.option klu

.include $ROOT/circuits/emel_top.sp
.include $ROOT/benches/ports.sp

vsup vdd 0 {vdd}

* RF at -60 dBm available, 200 MHz
vemf emf 0 dc 0 sin(0 0.63246m 200meg)
rsrc emf src 50
xrf src rfin vdd 0 rf_port

xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

.control
set wr_singlescale
set wr_vecnames
save v(load)

* Run the conv window at both ends of the range and at 27 C
option temp=-20
tran 20p 1.745u 0.52u 100p
wrdata tempco_cold.dat v(load)
option temp=27
tran 20p 1.745u 0.52u 100p
wrdata tempco_room.dat v(load)
option temp=70
tran 20p 1.745u 0.52u 100p
wrdata tempco_hot.dat v(load)
.endc
.end

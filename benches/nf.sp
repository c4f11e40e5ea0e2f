EMEL LNA noise figure and input resistance
* CPU time of one run at tt: 1.2 s on one thread

.include $ROOT/circuits/emel_top.sp
.include $ROOT/circuits/emel_bias.sp
.include $ROOT/circuits/emel_lna.sp
.include $ROOT/circuits/emel_mixer.sp
.include $ROOT/circuits/emel_lobuf.sp
.include $ROOT/benches/ports.sp

vsup vdd 0 {vdd}

* RF source, probed at the IP pin
vemf emf 0 dc 0 ac 1
rsrc emf src 50
xrf src rfpad vdd 0 rf_port
vprobe rfpad rfin 0

xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

.control
set wr_singlescale
set wr_vecnames

* Measure input resistance and LNA gain at 200 MHz
ac lin 1 200meg 200meg
let rin_ohm = 1/real(i(vprobe)/v(rfin))
let lna_gain_db = db(v(xtop.lnaout)/v(rfin))
let match_gain_db = db(v(rfin)/v(emf))
print rin_ohm lna_gain_db match_gain_db

* Write input-referred noise at the EMF
noise v(xtop.lnaout) vemf lin 3 190meg 210meg
setplot noise1
wrdata nf.dat inoise_spectrum onoise_spectrum
.endc
.end

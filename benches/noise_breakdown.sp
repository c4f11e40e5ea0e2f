EMEL LNA noise breakdown at 200 MHz
* CPU time of one run at tt: about 1 s on one thread
* This deck is not a sign-off bench. Run it through benches/post/noise_breakdown.tcl,
* which copies the kit's .spiceinit into its run folder so that .lib finds the models.

* Kit models, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.option method=gear reltol=1e-3
.temp 27
.param vdd=1.4

.include ../circuits/emel_bias.sp
.include ../circuits/emel_lna.sp
.include ../circuits/emel_mixer.sp
.include ../circuits/emel_lobuf.sp
.include ../circuits/emel_top.sp
.include ports.sp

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
set num_threads=1

* Measure input resistance and LNA gain at 200 MHz
ac lin 1 200meg 200meg
let rin_ohm = 1/real(i(vprobe)/v(rfin))
let lna_gain_db = db(v(xtop.lnaout)/v(rfin))
print rin_ohm lna_gain_db > noise_breakdown_ac.txt

* Write every device's output noise density at lnaout
* rsrc is the reference; the script rescales it to 290 K.
noise v(xtop.lnaout) vemf lin 1 200meg 200meg 1
setplot noise1
print all > noise_breakdown.txt
.endc
.end

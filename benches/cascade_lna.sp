EMEL cascade noise, LNA at the signal and image frequencies
* CPU time of one run at tt: about 1 s on one thread
* This deck is not a sign-off bench. Run it through benches/post/cascade_nf.tcl,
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

* RF source
vemf emf 0 dc 0 ac 1
rsrc emf src 50
xrf src rfin vdd 0 rf_port

* LO quiet, as its sources are zero in small signal
xlo lop lon vdd 0 lo_port
xif ifout load vdd 0 if_port

xtop vdd vdd vdd vdd 0 rfin lop lon ifout 0 emel_top

.control
set num_threads=1

* Write the gain from the EMF to lnaout at the signal and the image
ac lin 1 200meg 200meg
let gain_signal_re = real(v(xtop.lnaout)/v(emf))
let gain_signal_im = imag(v(xtop.lnaout)/v(emf))
print gain_signal_re gain_signal_im > cascade_lna_ac.txt
ac lin 1 221.4meg 221.4meg
let gain_image_re = real(v(xtop.lnaout)/v(emf))
let gain_image_im = imag(v(xtop.lnaout)/v(emf))
print gain_image_re gain_image_im >> cascade_lna_ac.txt

* Write every device's output noise density at lnaout, signal then image
* print all reads the spectrum plot, which each noise run leaves current.
noise v(xtop.lnaout) vemf lin 1 200meg 200meg 1
print all > cascade_lna_signal.txt
noise v(xtop.lnaout) vemf lin 1 221.4meg 221.4meg 1
print all > cascade_lna_image.txt
.endc
.end

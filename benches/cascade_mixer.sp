EMEL cascade noise, mixer in frozen LO states
* CPU time of one run at tt: about 1.4 s on one thread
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
.include ports.sp

vsup vdd 0 {vdd}

* RF source
vemf emf 0 dc 0 ac 1
rsrc emf src 50
xrf src rfin vdd 0 rf_port

xif ifout load vdd 0 if_port

* Front end as in emel_top, without the LO buffer
xbias vdd 0 ilna1 ilna2 irep isw ilo 0 emel_bias
xlna vdd 0 rfin lnaout ilna1 ilna2 emel_lna
xmixer vdd 0 lnaout lo_p lo_n ifout irep isw 0 emel_mixer
xcwlna lnaout 0 cparasitic c=30f
xcwilna1 ilna1 0 cparasitic c=40f
xcwilna2 ilna2 0 cparasitic c=40f
xcwirep irep 0 cparasitic c=40f
xcwisw isw 0 cparasitic c=40f
xcwilo ilo 0 cparasitic c=40f

* Stand-in for the buffer's tail diode
* The bias's LO output must still sink into its own load, so that it does not saturate.
xmdlo ilo ilo lo_diode_source 0 sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; as the buffer's diode
xrsdlo lo_diode_source 0 0 rppd w=1u l=64u                                                  ; as the buffer's 16.7 kohm

* LO drive through the buffer's loads, balanced to start
* The buffer's 60 uA tail through one 4.2 kohm load gives its low side 0.25 V.
vlop lo_drive_p 0 {vdd - 0.125}
vlon lo_drive_n 0 {vdd - 0.125}
xrlp lo_drive_p lo_p 0 rppd w=1u l=16u                  ; 4.2 kohm, as the buffer's load
xrln lo_drive_n lo_n 0 rppd w=1u l=16u

* Hold ifout at its switching average
* Frozen, Q4 sinks the whole tail and would pull ifout into saturation, where
* switching leaves it half the tail on average. The choke is open at 10.7 MHz and above.
vhold if_level 0 0
rhold if_level if_choke 1e12 noisy=0    ; open until the average is known
lhold if_choke ifout 1                  ; 67 Mohm at 10.7 MHz against the 600 ohm load

.control
set num_threads=1

* Find ifout's average with the LO balanced, then hold it there
op
let if_average = v(ifout)
let lo_high = v(vdd)
let lo_low = v(vdd) - 0.25
print if_average > cascade_mixer_op.txt

* Keep the levels in variables, as vectors stay behind in their own plot
set lo_high = $&lo_high
set lo_low = $&lo_low
alter vhold dc = $&if_average
alter rhold resistance = 1m

* On state, lo_p high
alter vlop dc = $lo_high
alter vlon dc = $lo_low
op
let if_on = v(ifout)
let q4_on_ua = 1e6 * @q.xmixer.xq4.qnpn13g2[ic]
let q5_on_ua = 1e6 * @q.xmixer.xq5.qnpn13g2[ic]
print if_on q4_on_ua q5_on_ua >> cascade_mixer_op.txt

* Write the gain from the EMF to ifout at 200 MHz
ac lin 1 200meg 200meg
let rf_gain_re = real(v(ifout)/v(emf))
let rf_gain_im = imag(v(ifout)/v(emf))
print rf_gain_re rf_gain_im > cascade_mixer_ac.txt

* Write every device's noise at ifout at 200 MHz, and at the load at 10.7 MHz
* print all reads the spectrum plot, which each noise run leaves current.
noise v(ifout) vemf lin 1 200meg 200meg 1
print all > cascade_mixer_on_rf.txt
noise v(load) vemf lin 1 10.7meg 10.7meg 1
print all > cascade_mixer_on_if.txt

* Off state, lo_n high
alter vlop dc = $lo_low
alter vlon dc = $lo_high
op
let if_off = v(ifout)
let q4_off_ua = 1e6 * @q.xmixer.xq4.qnpn13g2[ic]
let q5_off_ua = 1e6 * @q.xmixer.xq5.qnpn13g2[ic]
print if_off q4_off_ua q5_off_ua >> cascade_mixer_op.txt

* Write every device's noise at the load at 10.7 MHz
noise v(load) vemf lin 1 10.7meg 10.7meg 1
print all > cascade_mixer_off_if.txt
.endc
.end

* EMEL bench ports

* RF port behind its 50 ohm source
* L_m and C_sh match 50 ohm to the LNA at 200 MHz; the coil has Q 50 there.
* C_dc charges through the LNA input in about 0.1 us at power-up.
.subckt rf_port src rfin vcc gnd
cdc src m1 100p
lm m1 m2 116.41n
rcoil m2 rfin 2.926
csh rfin gnd 4.775p
xpad rfin gnd cparasitic c=80f
xesdp vcc rfin gnd diodevdd_2kv
xesdn vcc rfin gnd diodevss_2kv
.ends rf_port

* LO port
* 200 mV peak differential at 210.7 MHz from 50 ohm a side
.subckt lo_port lop lon vcc gnd amplitude=0.1
vlop sp gnd dc 0 sin(0 {amplitude} 210.7meg)
vlon sn gnd dc 0 sin(0 {-amplitude} 210.7meg)
rlop sp lop 50
rlon sn lon 50
xpadp lop gnd cparasitic c=80f
xpadn lon gnd cparasitic c=80f
xesdpp vcc lop gnd diodevdd_2kv
xesdpn vcc lop gnd diodevss_2kv
xesdnp vcc lon gnd diodevdd_2kv
xesdnn vcc lon gnd diodevss_2kv
.ends lo_port

* IF port into the 600 ohm filter
.subckt if_port ifout load vcc gnd
xpad ifout gnd cparasitic c=80f
xesdp vcc ifout gnd diodevdd_2kv
xesdn vcc ifout gnd diodevss_2kv
cif ifout load 220p
rload load gnd 600
.ends if_port

* Tank port, the off-chip coil
* 220 nH with Q 40 at 200 MHz, its loss as a series resistance
.subckt tank_port tank_p tank_n vcc gnd
lcoil tank_p coil 220n
rcoil coil tank_n 6.912
cself tank_p tank_n 0.15p
xpadp tank_p gnd cparasitic c=80f
xpadn tank_n gnd cparasitic c=80f
xesdpp vcc tank_p gnd diodevdd_2kv
xesdpn vcc tank_p gnd diodevss_2kv
xesdnp vcc tank_n gnd diodevdd_2kv
xesdnn vcc tank_n gnd diodevss_2kv
.ends tank_port

* Prescaler driver
* 100 mV peak differential from 3 kohm a side
.subckt prescaler_driver outp outn gnd amplitude=0.05 frequency=280meg
vdrivep emfp gnd dc 0 sin(0 {amplitude} {frequency})
vdriven emfn gnd dc 0 sin(0 {-amplitude} {frequency})
rdrivep emfp outp 3k
rdriven emfn outn 3k
.ends prescaler_driver

* EMEL receive front end

.subckt emel_top vcc_lna vcc_mix vcc_lo vcc_bias gnd rfin lop lon ifout

* Blocks
xbias vcc_bias gnd ilna1 ilna2 irep isw ilo emel_bias
xlna vcc_lna gnd rfin lnaout ilna1 ilna2 emel_lna
xlobuf vcc_lo gnd lop lon lo_p lo_n ilo emel_lobuf
xmixer vcc_mix gnd lnaout lo_p lo_n ifout irep isw emel_mixer

* Wire loads
* lnaout crosses from the LNA to the mixer
xcwlna lnaout gnd cparasitic c=30f

.ends emel_top

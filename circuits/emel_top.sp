* EMEL receive front end

.subckt emel_top vcc_lna vcc_mix vcc_lo vcc_bias gnd rfin lop lon ifout pd

* Blocks
* The LO references ivco, ibuf and ipre stay on their own nets, unused here.
xbias vcc_bias gnd ilna1 ilna2 irep isw ilo pd ivco ibuf ipre emel_bias
xlna vcc_lna gnd rfin lnaout ilna1 ilna2 emel_lna
xlobuf vcc_lo gnd lop lon lo_p lo_n ilo emel_lobuf
xmixer vcc_mix gnd lnaout lo_p lo_n ifout irep isw pd emel_mixer

* Wire loads
* lnaout, the LO lines, ifout to its pad and every reference run from one
* block to another
xcwlna lnaout gnd cparasitic c=30f
xcwlop lo_p gnd cparasitic c=30f
xcwlon lo_n gnd cparasitic c=30f
xcwif ifout gnd cparasitic c=20f
xcwilna1 ilna1 gnd cparasitic c=40f
xcwilna2 ilna2 gnd cparasitic c=40f
xcwirep irep gnd cparasitic c=40f
xcwisw isw gnd cparasitic c=40f
xcwilo ilo gnd cparasitic c=40f

.ends emel_top

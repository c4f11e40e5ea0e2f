* EMEL receiver

.subckt emel_rx vcc_lna vcc_mix vcc_lo vcc_bias vcc_vco vcc_pre gnd rfin ifout pd tank_p tank_n vtune band1 band0 mc fdiv

* Front end
xbias vcc_bias gnd ilna1 ilna2 irep isw ilo pd ivco ibuf ipre emel_bias
xlna vcc_lna gnd rfin lnaout ilna1 ilna2 emel_lna
xlobuf vcc_lo gnd buf_p buf_n lo_p lo_n ilo emel_lobuf
xmixer vcc_mix gnd lnaout lo_p lo_n ifout irep isw pd emel_mixer

* LO
* The VCO and its buffer share vcc_vco. The buffer's outputs feed the LO
* buffer and the prescaler alike.
xvco vcc_vco gnd tank_p tank_n vtune band1 band0 ivco pd emel_vco
xvcobuf vcc_vco gnd tank_p tank_n buf_p buf_n ibuf pd emel_vcobuf
xpre vcc_pre gnd buf_p buf_n mc fdiv ipre pd emel_prescaler

* Wire loads
* lnaout, the LO lines, ifout to its pad, every reference run from one block
* to another, and the buffer's lines to the LO buffer and to the prescaler,
* one load a line and side
xcwlna lnaout gnd cparasitic c=30f
xcwlop lo_p gnd cparasitic c=30f
xcwlon lo_n gnd cparasitic c=30f
xcwif ifout gnd cparasitic c=20f
xcwilna1 ilna1 gnd cparasitic c=40f
xcwilna2 ilna2 gnd cparasitic c=40f
xcwirep irep gnd cparasitic c=40f
xcwisw isw gnd cparasitic c=40f
xcwilo ilo gnd cparasitic c=40f
xcwivco ivco gnd cparasitic c=40f
xcwibuf ibuf gnd cparasitic c=40f
xcwipre ipre gnd cparasitic c=40f
xcwlobufp buf_p gnd cparasitic c=30f
xcwlobufn buf_n gnd cparasitic c=30f
xcwprep buf_p gnd cparasitic c=30f
xcwpren buf_n gnd cparasitic c=30f

.ends emel_rx

* EMEL mixer

.subckt emel_mixer vcc gnd rf lo_p lo_n if irep isw pd

* couple the RF into Q3
* R_B loads lnaout, whose output impedance is over a kilohm at 200 MHz, but its
* lag with C_in must stay near 45 ns. A slower base follows lnaout's ringing
* through the start-up, and Q3 then turns off with its collector at vcc.
xcin rf base cap_cmim w=31.6u l=31.6u                 ; 1.5 pF, 530 ohm at 200 MHz beside the 30 kohm base feed
xrb irep base gnd rppd w=0.5u l=57u                    ; R_B 30 kohm, lag with C_in 45 ns at tt

* replica bias
* The replica base sits behind ten times R_B, so that its base current drops the same voltage as Q3's does through R_B.
xrbr irep replica_base gnd rppd w=0.5u l=570u          ; 300 kohm, ten times R_B
xqr irep replica_base replica_emitter gnd npn13G2 Nx=1 ; one unit at 32 uA, the density of each Q3 unit
* The replica's emitter resistor is rppd like Q3's own, so Q3's current
* follows the reference and holds from -20 to 70 C. The cold end, where
* compression is least, keeps the current that a rising current would have
* given the hot end.
xrer replica_emitter gnd gnd rppd w=2u l=30.9u         ; 4.03 kohm, cut as the emitter units, Q3 at 323, 329 and 333 uA at -20, 27 and 70 C

* transconductor units
xq3a fold base emitter_a gnd npn13G2 Nx=1              ; ten separate units of 32 uA average the area mismatch
xq3b fold base emitter_b gnd npn13G2 Nx=1
xq3c fold base emitter_c gnd npn13G2 Nx=1
xq3d fold base emitter_d gnd npn13G2 Nx=1
xq3e fold base emitter_e gnd npn13G2 Nx=1
xq3f fold base emitter_f gnd npn13G2 Nx=1
xq3g fold base emitter_g gnd npn13G2 Nx=1
xq3h fold base emitter_h gnd npn13G2 Nx=1
xq3i fold base emitter_i gnd npn13G2 Nx=1
xq3j fold base emitter_j gnd npn13G2 Nx=1
xrea emitter_a degen gnd rppd w=2u l=24.13u            ; 3.16 kohm a unit, 316 ohm of RF degeneration in all, four times re
xreb emitter_b degen gnd rppd w=2u l=24.13u
xrec emitter_c degen gnd rppd w=2u l=24.13u
xred emitter_d degen gnd rppd w=2u l=24.13u
xree emitter_e degen gnd rppd w=2u l=24.13u
xref emitter_f degen gnd rppd w=2u l=24.13u
xreg emitter_g degen gnd rppd w=2u l=24.13u
xreh emitter_h degen gnd rppd w=2u l=24.13u
xrei emitter_i degen gnd rppd w=2u l=24.13u
xrej emitter_j degen gnd rppd w=2u l=24.13u

* bypassed degeneration
* This resistor brings the DC drop up to 125 mV for matching, and its bypass keeps it out of the RF gain.
xrebp degen gnd gnd rppd w=10u l=2.67u                 ; 74 ohm
xcebp degen gnd cap_cmim w=141u l=141u                 ; 30 pF, 27 ohm at 200 MHz

* fold into the switching pair
xrf fold_supply fold gnd rppd w=4u l=16.2u              ; 1.07 kohm plus the switch's 32 ohm, 350 mV drop leaves Q3 near Vcb 0 at 1.3 V
* C_F makes the fold a high-pass near 100 MHz with R_F and the pair's emitters,
* because the LNA's noise at 10.7 MHz would otherwise reach the IF through the
* LO's mean value.
xcf fold pair_emitter cap_cmim w=30.2u l=30.2u         ; 1.37 pF, passes 0.10 of Q3's current at 10.7 MHz

* switching pair
xq4 if lo_p pair_emitter gnd npn13G2 Nx=1              ; 570 uA peak is well below the unit's fT peak
xq5 vcc lo_n pair_emitter gnd npn13G2 Nx=1              ; same as Q4

* tail mirror
xmd isw isw diode_source gnd sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u          ; 16 uA, low overdrive for headroom at isw
xrsd diode_source gnd gnd rppd w=1u l=24.4u                                                           ; 6.4 kohm, 100 mV
* filter the tail gate
* The tail's reference noise would reach the IF through the LO's mean value.
xrtg isw tail_gate gnd rppd w=0.5u l=38u                ; 20 kohm
xctg tail_gate gnd cap_cmim w=73u l=73u                ; 8 pF, corner 1 MHz, lag 0.16 us
xmt pair_emitter tail_gate tail_source gnd sg13_hv_nmos w=220u l=0.5u ng=22 as=43.3p ad=43.3p ps=238.7u pd=238.7u ; 22 times the diode to make up for its lower Vds, short to keep its drain load off the RF
xrst tail_source gnd gnd rppd w=4u l=4.7u                                                             ; 320 ohm, 100 mV

* bleed reference
xms bleed_gate isw sink_source gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u     ; 8 uA, half the diode
xrss sink_source gnd gnd rppd w=1u l=49u                                                              ; 12.8 kohm, 100 mV
xmpd bleed_gate bleed_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=31.1u pd=31.1u       ; 8 uA, wide for a low Vsg at 1.3 V

* filter the bleed gate
* The 17:1 mirror would copy its reference's noise into the IF node.
xrbf bleed_gate bleed_filter gnd rppd w=0.5u l=48u     ; 25 kohm
xcbf vcc bleed_filter cap_cmim w=63u l=63u             ; 6 pF to the bleed's source, corner 1 MHz, lag 0.15 us

* IF load and bleed
* The bleed tracks the tail through isw and takes 136 of Q4's 160 uA, so the load resistor drops only about 0.2 V.
xmb if bleed_filter vcc vcc sg13_hv_pmos w=340u l=1u ng=34 as=66.1p ad=66.1p ps=363.2u pd=363.2u        ; 17 times the diode, saturated at 0.11 V Vds
xrl vcc if gnd rppd w=1u l=38.3u                                                                     ; 10 kohm

* filter the LO at the IF node
* The LO feedthrough at if is shunted here because its peaks would push Q4 toward saturation.
xcif if gnd cap_cmim w=44.7u l=44.7u                   ; 3 pF, 250 ohm at 210.7 MHz and 5 kohm at 10.7 MHz

* power-down switches
* With pd high the fold would hang on R_F at vcc while Q3's emitters sit at
* ground, so R_F is fed through a PMOS switch and the fold is grounded.
* The switch drops 11 mV at Q3's 335 uA (32 ohm at tt, 40 ohm at slow_cold),
* which is taken out of R_F so that the fold keeps its DC level.
xmpf fold_supply switch_gate vcc vcc sg13_hv_pmos w=400u l=0.45u ng=20 as=77.8p ad=77.8p ps=427u pd=427u ; 32 ohm at tt
xmnf fold pd gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u         ; carries no current
* The switch's gate follows pd at once when pd rises, but lags it by about
* 0.3 us when pd falls, so that the fold is not lifted to vcc before the bias
* has brought Q3's current up.
xmpi pd_bar pd vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u        ; local inverter
xmni pd_bar pd gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpr switch_gate pd_bar vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u ; lifts the gate in a few ns
xrsg pd switch_gate gnd rppd w=0.5u l=380u             ; 200 kohm
xcsg switch_gate gnd cap_cmim w=25.8u l=25.8u          ; 1 pF, 0.3 us with the gate

.ends emel_mixer

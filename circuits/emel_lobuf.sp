* EMEL LO buffer

.subckt emel_lobuf vcc gnd inp inn outp outn ib

* couple the LO in
xcp inp base_p cap_cmim w=25.8u l=25.8u           ; 1 pF, 750 ohm at 210.7 MHz beside 20 kohm
xcn inn base_n cap_cmim w=25.8u l=25.8u
xrbp bias base_p gnd rppd w=0.5u l=38.3u          ; 20 kohm, lag with 1 pF near 25 ns
xrbn bias base_n gnd rppd w=0.5u l=38.3u

* input bias node
* The bias node drops the same voltage as the loads, so the pair sits at Vcb near zero.
xrbias vcc bias gnd rppd w=1u l=80.5u             ; 21 kohm, five times a load at a fifth of its current
xms bias ib sink_source gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; 6 uA, same as the diode
xrss sink_source gnd gnd rppd w=1u l=64u                                                    ; 16.7 kohm, 100 mV

* differential pair
xqp outn base_p pair_emitter gnd npn13G2 Nx=1      ; single units, hard switched at 30 uA
xqn outp base_n pair_emitter gnd npn13G2 Nx=1
xrlp vcc outp gnd rppd w=1u l=16u                  ; 4.2 kohm, 125 mV common-mode drop and 250 mV peak swing
xrln vcc outn gnd rppd w=1u l=16u

* tail mirror
xmd ib ib diode_source gnd sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u      ; 6 uA at the mixer tail density
xrsd diode_source gnd gnd rppd w=1u l=64u                                                    ; 16.7 kohm, 100 mV
xmt pair_emitter ib tail_source gnd sg13_hv_nmos w=80u l=1u ng=8 as=16.7p ad=16.7p ps=93.3u pd=93.3u ; ten times the diode for 60 uA
xrst tail_source gnd gnd rppd w=1u l=6.2u                                                    ; 1.67 kohm, 100 mV

.ends emel_lobuf

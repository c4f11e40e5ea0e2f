* EMEL VCO buffer

.subckt emel_vcobuf vcc gnd inp inn outp outn ib pd

* couple the tank in
* 0.2 pF into 200 kohm, with the pair, loads the tank with 3.3 to 4.1 uS
* differential at 200 MHz over the corners, 4% of the coil's loss.
xcp inp base_p cap_cmim w=11.5u l=11.5u           ; 0.2 pF, ten times the base node
xcn inn base_n cap_cmim w=11.5u l=11.5u
xrbp bias base_p gnd rppd w=0.5u l=380u           ; 200 kohm, lag with 0.2 pF near 40 ns
xrbn bias base_n gnd rppd w=0.5u l=380u

* input bias node
* The bias node drops the same voltage as the loads, so the pair sits at Vcb near zero.
xrbias vcc bias gnd rppd w=0.5u l=104u            ; 55 kohm, eleven times a load at a eleventh of its current
xms bias ib sink_source gnd sg13_hv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u      ; 2 uA, half the diode
xrss sink_source gnd gnd rppd w=0.5u l=95u        ; 50 kohm, 0.1 V

* differential pair
xqp outn base_p pair_emitter gnd npn13G2 Nx=1     ; single units, hard switched by the tank's swing
xqn outp base_n pair_emitter gnd npn13G2 Nx=1
xrlp vcc outp gnd rppd w=1u l=19u                 ; 5 kohm, 110 mV common-mode drop
xrln vcc outn gnd rppd w=1u l=19u

* tail mirror
xmd ib ib diode_source gnd sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u    ; 4 uA
xrsd diode_source gnd gnd rppd w=0.5u l=47.5u     ; 25 kohm, 0.1 V
xmt pair_emitter ib tail_source gnd sg13_hv_nmos w=66u l=1u ng=6 as=13.2p ad=13.2p ps=80u pd=80u   ; 44 uA, eleven times the diode
xrst tail_source gnd gnd rppd w=1u l=8.6u         ; 2.27 kohm, 0.1 V

* power-down clamp
xmnoff ib pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; small, carries no current

.ends emel_vcobuf

* EMEL LC VCO

.subckt emel_vco vcc gnd tank_p tank_n vtune band1 band0 ib pd

* reference diode
* The bias sinks ivco out of ib and pulls ib to vcc while off.
xmpd ib ib diode_source vcc sg13_hv_pmos w=48u l=1u ng=4 as=9.8p ad=9.8p ps=55u pd=55u    ; 4 uA, weak inversion as the bias's mirrors
xrsd vcc diode_source gnd rppd w=0.5u l=95u                                       ; 25 kohm, 0.1 V

* tank current sources
* Each band bit adds a leg, so the bands with more capacitance, and so a
* lower tank resistance, hold near the same swing. A unit leg is a quarter of
* the diode; the legs are degenerated 0.1 V so that their noise current stays
* below the tank's own.
xmpa tank_p ib source_p vcc sg13_hv_pmos w=120u l=1u ng=10 as=21.6p ad=21.6p ps=134u pd=134u   ; 10 units, about 10 uA; 11 took band 00 to Vbc 0.412 V at fast_hot
xrsa vcc source_p gnd rppd w=0.5u l=38u                                              ; 10 kohm
xmpb tank_n ib source_n vcc sg13_hv_pmos w=120u l=1u ng=10 as=21.6p ad=21.6p ps=134u pd=134u
xrsb vcc source_n gnd rppd w=0.5u l=38u

* band0 legs
xmpa0 tank_p ib source0_p vcc sg13_hv_pmos w=36u l=1u ng=3 as=7.2p ad=7.2p ps=42u pd=42u    ; 3 units
xrsa0 leg0_supply source0_p gnd rppd w=0.5u l=126u                                   ; 33 kohm
xmpb0 tank_n ib source0_n vcc sg13_hv_pmos w=36u l=1u ng=3 as=7.2p ad=7.2p ps=42u pd=42u
xrsb0 leg0_supply source0_n gnd rppd w=0.5u l=126u
xmsw0 leg0_supply band0_bar vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=2.2p ps=13u pd=13u     ; about 1 mV drop
* An off leg is held at ground, so that its nodes have a DC level.
xmoff0 leg0_supply band0_bar gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u              ; small, carries no current

* band1 legs
xmpa1 tank_p ib source1_p vcc sg13_hv_pmos w=72u l=1u ng=6 as=13.8p ad=13.8p ps=82u pd=82u  ; 6 units
xrsa1 leg1_supply source1_p gnd rppd w=0.5u l=63.3u                                  ; 16.7 kohm
xmpb1 tank_n ib source1_n vcc sg13_hv_pmos w=72u l=1u ng=6 as=13.8p ad=13.8p ps=82u pd=82u
xrsb1 leg1_supply source1_n gnd rppd w=0.5u l=63.3u
xmsw1 leg1_supply band1_bar vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 as=2.2p ad=2.2p ps=13u pd=13u
xmoff1 leg1_supply band1_bar gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* cross-coupled pair
* Bases on the opposite tank node, so Vbc peaks at the differential
* amplitude, which the legs hold near 0.35 V at the top of every band.
xq1 tank_p tank_n gnd gnd npn13G2 Nx=1
xq2 tank_n tank_p gnd gnd npn13G2 Nx=1

* varactors
* Gates on the tank at one Vbe, well on vtune, eleven units
xv1 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv2 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv3 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv4 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv5 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv6 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv7 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv8 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv9 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv10 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10
xv11 tank_p vtune tank_n gnd sg13_hv_svaricap l=0.8u w=9.74u Nx=10

* band0 switch, 0.44 pF across the tank
* The drains sit at ground whether the switch is on or off, so a band change
* moves no charge through the coupling capacitors into the tank's common
* mode. The swing coupled onto an off drain, about 0.15 V, is far too small to
* forward-bias its junction.
xc0p tank_p switch0_p cap_cmim w=24.2u l=24.2u                                                ; 0.88 pF
xc0n tank_n switch0_n cap_cmim w=24.2u l=24.2u
xms0 switch0_p band0 switch0_n gnd sg13_hv_nmos w=110u l=0.45u ng=11 as=22.4p ad=22.4p ps=126u pd=126u   ; 30 ohm on
xrb0p switch0_p gnd gnd rppd w=0.5u l=760u                                                    ; 200 kohm, 5 uS on the tank with the switch off
xrb0n switch0_n gnd gnd rppd w=0.5u l=760u

* band1 switch, twice band0
xc1p tank_p switch1_p cap_cmim w=34.2u l=34.2u                                                ; 1.76 pF
xc1n tank_n switch1_n cap_cmim w=34.2u l=34.2u
xms1 switch1_p band1 switch1_n gnd sg13_hv_nmos w=220u l=0.45u ng=22 as=42.1p ad=42.1p ps=244u pd=244u   ; 15 ohm on
xrb1p switch1_p gnd gnd rppd w=0.5u l=760u
xrb1n switch1_n gnd gnd rppd w=0.5u l=760u

* band inverters
xmpi0 band0_bar band0 vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmni0 band0_bar band0 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpi1 band1_bar band1 vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmni1 band1_bar band1 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* power-down
* Shuts the mirror even when nothing pulls ib up.
xmpip pd_bar pd vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmnip pd_bar pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xmpoff ib pd_bar vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends emel_vco

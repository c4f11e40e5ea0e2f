* EMEL LC VCO

.subckt emel_vco vcc gnd tank_p tank_n vtune band1 band0 ib pd

* reference diode
* The bias sinks ivco out of ib and pulls ib to vcc while off.
xmpd ib ib diode_source vcc sg13_hv_pmos w=48u l=1u ng=4 as=9.8p ad=9.8p ps=55u pd=55u    ; 4 uA, weak inversion as the bias's mirrors
xrsd vcc diode_source gnd rppd w=0.5u l=95u                                       ; 25 kohm, 0.1 V

* tank current sources
* Degenerated 0.1 V so that their noise current stays below the tank's own.
xmpa tank_p ib source_p vcc sg13_hv_pmos w=156u l=1u ng=12 as=28p ad=28p ps=172u pd=172u  ; 13 uA, 3.25 times the diode
xrsa vcc source_p gnd rppd w=0.5u l=29.2u                                    ; 7.7 kohm
xmpb tank_n ib source_n vcc sg13_hv_pmos w=156u l=1u ng=12 as=28p ad=28p ps=172u pd=172u
xrsb vcc source_n gnd rppd w=0.5u l=29.2u

* cross-coupled pair
* Bases on the opposite tank node, so Vbc peaks at the differential amplitude.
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
* An off switch's drains are held at vcc through the bias resistors, so the
* swing coupled onto them never forward-biases a junction.
xc0p tank_p switch0_p cap_cmim w=24.2u l=24.2u                                                ; 0.88 pF
xc0n tank_n switch0_n cap_cmim w=24.2u l=24.2u
xms0 switch0_p band0 switch0_n gnd sg13_hv_nmos w=110u l=0.45u ng=11 as=22.4p ad=22.4p ps=126u pd=126u   ; 30 ohm on
xrb0p switch0_p band0_bar gnd rppd w=0.5u l=190u                                              ; 50 kohm, also loads the upper bands to hold their swing down
xrb0n switch0_n band0_bar gnd rppd w=0.5u l=190u

* band1 switch, twice band0
xc1p tank_p switch1_p cap_cmim w=34.2u l=34.2u                                                ; 1.76 pF
xc1n tank_n switch1_n cap_cmim w=34.2u l=34.2u
xms1 switch1_p band1 switch1_n gnd sg13_hv_nmos w=220u l=0.45u ng=22 as=42.1p ad=42.1p ps=244u pd=244u   ; 15 ohm on
xrb1p switch1_p band1_bar gnd rppd w=0.5u l=190u
xrb1n switch1_n band1_bar gnd rppd w=0.5u l=190u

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

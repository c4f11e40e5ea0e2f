* EMEL bias

.subckt emel_bias vcc gnd ilna1 ilna2 irep isw ilo pd ivco ibuf ipre

* PTAT core
* Qa and Qb are 4 and 32 separate units, so the 10% area draw of each unit
* averages out and the core current sigma stays near 2.6%.
xqa1 pa pa gnd gnd npn13G2 Nx=1  ; unit 1 of 4
xqa2 pa pa gnd gnd npn13G2 Nx=1
xqa3 pa pa gnd gnd npn13G2 Nx=1
xqa4 pa pa gnd gnd npn13G2 Nx=1
xqb1 pg pa eb gnd npn13G2 Nx=1  ; unit 1 of 32, area ratio 8
xqb2 pg pa eb gnd npn13G2 Nx=1
xqb3 pg pa eb gnd npn13G2 Nx=1
xqb4 pg pa eb gnd npn13G2 Nx=1
xqb5 pg pa eb gnd npn13G2 Nx=1
xqb6 pg pa eb gnd npn13G2 Nx=1
xqb7 pg pa eb gnd npn13G2 Nx=1
xqb8 pg pa eb gnd npn13G2 Nx=1
xqb9 pg pa eb gnd npn13G2 Nx=1
xqb10 pg pa eb gnd npn13G2 Nx=1
xqb11 pg pa eb gnd npn13G2 Nx=1
xqb12 pg pa eb gnd npn13G2 Nx=1
xqb13 pg pa eb gnd npn13G2 Nx=1
xqb14 pg pa eb gnd npn13G2 Nx=1
xqb15 pg pa eb gnd npn13G2 Nx=1
xqb16 pg pa eb gnd npn13G2 Nx=1
xqb17 pg pa eb gnd npn13G2 Nx=1
xqb18 pg pa eb gnd npn13G2 Nx=1
xqb19 pg pa eb gnd npn13G2 Nx=1
xqb20 pg pa eb gnd npn13G2 Nx=1
xqb21 pg pa eb gnd npn13G2 Nx=1
xqb22 pg pa eb gnd npn13G2 Nx=1
xqb23 pg pa eb gnd npn13G2 Nx=1
xqb24 pg pa eb gnd npn13G2 Nx=1
xqb25 pg pa eb gnd npn13G2 Nx=1
xqb26 pg pa eb gnd npn13G2 Nx=1
xqb27 pg pa eb gnd npn13G2 Nx=1
xqb28 pg pa eb gnd npn13G2 Nx=1
xqb29 pg pa eb gnd npn13G2 Nx=1
xqb30 pg pa eb gnd npn13G2 Nx=1
xqb31 pg pa eb gnd npn13G2 Nx=1
xqb32 pg pa eb gnd npn13G2 Nx=1
* 5 uA from Vt ln 8 = 53.8 mV at 27 C. Being rppd, it keeps gm times R flat
* in the LNA, whose resistors are rppd too.
xrptat eb gnd gnd rppd w=1u l=41u  ; 10.8 kohm

* PTAT mirror
* wide and long so the PMOS sits in weak inversion with |Vgs| near 0.8 V at
* slow_cold, which leaves Qb's base-collector forward bias under 0.45 V
xmpa pa pg sa vcc sg13_hv_pmos w=60u l=1u ng=6 as=16.2e-12 ad=16.2e-12 ps=70.2u pd=70.2u  ; 0.08 uA/um
xmpb pg pg sb vcc sg13_hv_pmos w=60u l=1u ng=6 as=16.2e-12 ad=16.2e-12 ps=70.2u pd=70.2u  ; diode, matched to xmpa
* 0.1 V at 5 uA, so rppd sets the ratios of every PTAT copy
xrsa rail sa gnd rppd w=0.5u l=38u  ; 20 kohm
xrsb rail sb gnd rppd w=0.5u l=38u  ; 20 kohm

* Stable core
* same 4 and 32 unit core, but on rsil, whose 3100 ppm/K nearly cancels
* the rise of Vt, so the mixer currents hold from -20 C to 70 C
xqc1 ca ca gnd gnd npn13G2 Nx=1  ; unit 1 of 4
xqc2 ca ca gnd gnd npn13G2 Nx=1
xqc3 ca ca gnd gnd npn13G2 Nx=1
xqc4 ca ca gnd gnd npn13G2 Nx=1
xqd1 sg ca ed gnd npn13G2 Nx=1  ; unit 1 of 32
xqd2 sg ca ed gnd npn13G2 Nx=1
xqd3 sg ca ed gnd npn13G2 Nx=1
xqd4 sg ca ed gnd npn13G2 Nx=1
xqd5 sg ca ed gnd npn13G2 Nx=1
xqd6 sg ca ed gnd npn13G2 Nx=1
xqd7 sg ca ed gnd npn13G2 Nx=1
xqd8 sg ca ed gnd npn13G2 Nx=1
xqd9 sg ca ed gnd npn13G2 Nx=1
xqd10 sg ca ed gnd npn13G2 Nx=1
xqd11 sg ca ed gnd npn13G2 Nx=1
xqd12 sg ca ed gnd npn13G2 Nx=1
xqd13 sg ca ed gnd npn13G2 Nx=1
xqd14 sg ca ed gnd npn13G2 Nx=1
xqd15 sg ca ed gnd npn13G2 Nx=1
xqd16 sg ca ed gnd npn13G2 Nx=1
xqd17 sg ca ed gnd npn13G2 Nx=1
xqd18 sg ca ed gnd npn13G2 Nx=1
xqd19 sg ca ed gnd npn13G2 Nx=1
xqd20 sg ca ed gnd npn13G2 Nx=1
xqd21 sg ca ed gnd npn13G2 Nx=1
xqd22 sg ca ed gnd npn13G2 Nx=1
xqd23 sg ca ed gnd npn13G2 Nx=1
xqd24 sg ca ed gnd npn13G2 Nx=1
xqd25 sg ca ed gnd npn13G2 Nx=1
xqd26 sg ca ed gnd npn13G2 Nx=1
xqd27 sg ca ed gnd npn13G2 Nx=1
xqd28 sg ca ed gnd npn13G2 Nx=1
xqd29 sg ca ed gnd npn13G2 Nx=1
xqd30 sg ca ed gnd npn13G2 Nx=1
xqd31 sg ca ed gnd npn13G2 Nx=1
xqd32 sg ca ed gnd npn13G2 Nx=1
xrstable ed gnd gnd rsil w=0.5u l=384u  ; 5.4 kohm, 10 uA from 53.8 mV

* Stable mirror
xmpc ca sg sc vcc sg13_hv_pmos w=120u l=1u ng=12 as=32.4e-12 ad=32.4e-12 ps=140.4u pd=140.4u  ; same density as the PTAT mirror
xmpd sg sg sd vcc sg13_hv_pmos w=120u l=1u ng=12 as=32.4e-12 ad=32.4e-12 ps=140.4u pd=140.4u  ; diode, matched to xmpc
xrsc rail sc gnd rppd w=0.5u l=19u  ; 10 kohm, 0.1 V at 10 uA
xrsd rail sd gnd rppd w=0.5u l=19u  ; 10 kohm

* PTAT outputs
* sink master: one PTAT copy into a degenerated NMOS diode
xmpsink nd pg ssink vcc sg13_hv_pmos w=60u l=1u ng=6 as=16.2e-12 ad=16.2e-12 ps=70.2u pd=70.2u  ; 5 uA, a copy of xmpb
xrssink rail ssink gnd rppd w=0.5u l=38u  ; 20 kohm
xmnd nd nd snd gnd sg13_hv_nmos w=20u l=1u ng=2 as=5.4e-12 ad=5.4e-12 ps=23.4u pd=23.4u  ; weak inversion, low Vdsat in the sinks
xrnd snd gnd gnd rppd w=0.5u l=38u  ; 20 kohm, 0.1 V at 5 uA
* LNA sinks
xmnl1 ilna1 nd snl1 gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.8e-12 ad=10.8e-12 ps=46.8u pd=46.8u  ; 10 uA, twice xmnd
xrnl1 snl1 gnd gnd rppd w=0.5u l=19u  ; 10 kohm
xmnl2 ilna2 nd snl2 gnd sg13_hv_nmos w=20u l=1u ng=2 as=5.4e-12 ad=5.4e-12 ps=23.4u pd=23.4u  ; 5 uA
xrnl2 snl2 gnd gnd rppd w=0.5u l=38u  ; 20 kohm
* LO buffer source
xmplo ilo pg slo vcc sg13_hv_pmos w=72u l=1u ng=6 as=19.4e-12 ad=19.4e-12 ps=84.2u pd=84.2u  ; 6 uA, 1.2 times xmpb
xrslo rail slo gnd rppd w=0.5u l=31.6u  ; 16.7 kohm
* Prescaler source
xmppre ipre pg spre vcc sg13_hv_pmos w=120u l=1u ng=10 as=32.4e-12 ad=32.4e-12 ps=137u pd=137u  ; 10 uA, twice xmpb
xrspre rail spre gnd rppd w=0.5u l=19u  ; 10 kohm

* Stable outputs
* Mixer sources
xmprep irep sg srep vcc sg13_hv_pmos w=384u l=1u ng=32 as=103.7e-12 ad=103.7e-12 ps=449u pd=449u  ; 32 uA, 3.2 times xmpd
xrsrep rail srep gnd rppd w=1u l=11.9u  ; 3.1 kohm
xmpsw isw sg ssw vcc sg13_hv_pmos w=192u l=1u ng=16 as=51.8e-12 ad=51.8e-12 ps=225u pd=225u  ; 16 uA
xrssw rail ssw gnd rppd w=0.5u l=11.9u  ; 6.2 kohm
* VCO buffer source
xmpbuf ibuf sg sbuf vcc sg13_hv_pmos w=48u l=1u ng=4 as=13e-12 ad=13e-12 ps=54.8u pd=54.8u  ; 4 uA, 0.4 times xmpd
xrsbuf rail sbuf gnd rppd w=0.5u l=47.5u  ; 25 kohm
* VCO sink
* A stable copy into a degenerated NMOS diode, mirrored one to one, as the
* PTAT sink master is.
xmpvm vm sg svm vcc sg13_hv_pmos w=48u l=1u ng=4 as=13e-12 ad=13e-12 ps=54.8u pd=54.8u  ; 4 uA
xrsvm rail svm gnd rppd w=0.5u l=47.5u  ; 25 kohm
xmnv vm vm snv gnd sg13_hv_nmos w=16u l=1u ng=2 as=4.3e-12 ad=4.3e-12 ps=19.4u pd=19.4u  ; same density as xmnd
xrnv snv gnd gnd rppd w=0.5u l=47.5u  ; 25 kohm, 0.1 V at 4 uA
xmnvco ivco vm snvco gnd sg13_hv_nmos w=16u l=1u ng=2 as=4.3e-12 ad=4.3e-12 ps=19.4u pd=19.4u  ; 4 uA
xrnvco snvco gnd gnd rppd w=0.5u l=47.5u  ; 25 kohm
* Stable core sense
xmpsense ns sg ssense vcc sg13_hv_pmos w=12u l=1u ng=1 as=3.2e-12 ad=3.2e-12 ps=14u pd=14u  ; 1 uA for the start-up
xrssense rail ssense gnd rppd w=0.5u l=190u  ; 100 kohm
xmns ns ns gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.1e-12 ad=1.1e-12 ps=6.5u pd=6.5u  ; turns xmnoff2 on

* Start-up
* A kick capacitor lifts each start node as the rail rises, on the supply ramp
* or when pd falls, so the start NMOS conducts from about 0.7 V of rail, and a
* weak PMOS holds the node up for a slow ramp. With the rail down both start
* nodes sit at ground, which disarms the start-up. The start NMOS pulls the core's PMOS gates down until the
* core's own current, sensed by an NMOS diode, turns the start node off again.
xmpup1 su1 gnd rail rail sg13_hv_pmos w=0.3u l=20u as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u  ; long, well under 1 uA
xckick1 rail su1 cap_cmim w=18u l=18u  ; 0.5 pF, far above the gate load
xmnoff1 su1 nd gnd gnd sg13_hv_nmos w=2u l=1u as=0.54e-12 ad=0.54e-12 ps=4.5u pd=4.5u  ; outruns xmpup1
xmnst1 pg su1 gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u  ; small, off once running
xmpup2 su2 gnd rail rail sg13_hv_pmos w=0.3u l=20u as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u  ; same as xmpup1
xckick2 rail su2 cap_cmim w=18u l=18u  ; 0.5 pF
xmnoff2 su2 ns gnd gnd sg13_hv_nmos w=2u l=1u as=0.54e-12 ad=0.54e-12 ps=4.5u pd=4.5u  ; as xmnoff1
xmnst2 sg su2 gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u  ; as xmnst1

* Power-down inverter
* Its output is the bias's own supply rail, which feeds every source resistor
* and the start-up. With pd high the rail is grounded, so no PMOS can pull a
* core collector up to vcc and every source stops.
xmprail rail pd vcc vcc sg13_hv_pmos w=288u l=1u ng=12 as=77.8e-12 ad=77.8e-12 ps=339u pd=339u  ; about 10 mV at the bias's 92 uA at slow_cold
xmnrail rail pd gnd gnd sg13_hv_nmos w=2u l=1u as=0.54e-12 ad=0.54e-12 ps=4.5u pd=4.5u  ; discharges the rail in tens of ns

* Power-down clamps
* A node that nothing drives once the rail is down is held at ground: the
* core collectors, so that no HBT collector drifts up on junction leakage,
* and both sink masters and the four NMOS references, so that their diode
* currents do not decay slowly through the mirrors of the other blocks.
xmncpg pg pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u  ; small, carries no current
xmncsg sg pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmncnd nd pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmncsw isw pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmnclo ilo pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmncvm vm pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmncbuf ibuf pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmncpre ipre pd gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
* The LNA's and the VCO's reference diodes are PMOS, so their nodes are
* pulled up to vcc instead, which shuts those mirrors at once.
xmpul1 ilna1 rail vcc vcc sg13_hv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u  ; off while the rail is up
xmpul2 ilna2 rail vcc vcc sg13_hv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmpulv ivco rail vcc vcc sg13_hv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

.ends emel_bias

* EMEL 16/17 prescaler

* Current-mode latch
* The clock steers the tail between the tracking and the holding pair through
* two sg13_hv switches below the emitters, so no branch stacks two Vbe.
.subckt emel_prescaler_latch rail gnd dp dn qp qn track hold tail lr=72u fingers=8
xrp rail qp gnd rppd w=0.5u l={lr}                 ; 0.3 V swing with the tail, 37.6 kohm at 8 uA
xrn rail qn gnd rppd w=0.5u l={lr}
xqtp qn dp track_emitter gnd npn13G2 Nx=1           ; single units, fully switched at a few uA
xqtn qp dn track_emitter gnd npn13G2 Nx=1
xqhp qn qp hold_emitter gnd npn13G2 Nx=1
xqhn qp qn hold_emitter gnd npn13G2 Nx=1
* The small switch needs a Vgs above Vbe, so with its gate at the rail its
* source stays below the emitters and it turns off 0.3 V lower.
xmt track_emitter track switch gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh hold_emitter hold switch gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtail switch tail gnd gnd sg13_hv_nmos w={fingers*1u} l=1u ng={fingers} as={fingers*0.34p} ad={fingers*0.34p} ps={fingers*2.68u} pd={fingers*2.68u}   ; 1 uA a finger, as the diode
.ends emel_prescaler_latch

* Latch with a NOR in its tracking stage
* qp is low when a or b is above vref, a single-ended input against the
* middle of the swing.
.subckt emel_prescaler_nor rail gnd a b vref qp qn track hold tail lr=72u fingers=8
xrp rail qp gnd rppd w=0.5u l={lr}                 ; as the plain latch
xrn rail qn gnd rppd w=0.5u l={lr}
xqta qp a track_emitter gnd npn13G2 Nx=1
xqtb qp b track_emitter gnd npn13G2 Nx=1
xqtr qn vref track_emitter gnd npn13G2 Nx=1
xqhp qn qp hold_emitter gnd npn13G2 Nx=1
xqhn qp qn hold_emitter gnd npn13G2 Nx=1
xmt track_emitter track switch gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh hold_emitter hold switch gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtail switch tail gnd gnd sg13_hv_nmos w={fingers*1u} l=1u ng={fingers} as={fingers*0.34p} ad={fingers*0.34p} ps={fingers*2.68u} pd={fingers*2.68u}
.ends emel_prescaler_nor

.subckt emel_prescaler vcc gnd inp inn mc fdiv ib pd

* Power-down switch
* Every branch hangs on this rail, so with pd high no collector stays at vcc
* above an emitter that leaks to ground.
xmprail rail pd vcc vcc sg13_hv_pmos w=40u l=0.45u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u   ; under 20 mV at 110 uA
xmnrail rail pd gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; discharges the rail, carries nothing while on

* Reference diode
xmref ib ib gnd gnd sg13_hv_nmos w=10u l=1u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u   ; 10 uA, 1 uA/um in every tail

* Levels
* vref sits half a latch swing below the rail, bias_in about 0.3 V below it.
xrref rail vref gnd rppd w=0.5u l=276u                                          ; 144 kohm at 1 uA
xmvref vref ib gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; 1 uA
xcvref rail vref cap_cmim w=8u l=8u                                             ; 100 fF, 14 ns with 144 kohm
* A low bias resistance lets the coupling capacitors charge within 20 ns of the supply.
xrbias rail bias_in gnd rppd w=0.5u l=144u                                      ; 75 kohm at 4 uA
xmbias bias_in ib gnd gnd sg13_hv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u         ; 4 uA
xcbias rail bias_in cap_cmim w=8u l=8u                                          ; 100 fF

* Input coupling
xcinp inp base_p cap_cmim w=8.2u l=8.2u                                        ; 100 fF, 0.87 of the input reaches the base
xcinn inn base_n cap_cmim w=8.2u l=8.2u
xrinp bias_in base_p gnd rppd w=0.5u l=63u                                       ; 33 kohm, 48 MHz corner
xrinn bias_in base_n gnd rppd w=0.5u l=63u

* Clock driver
* bias_in keeps the pair's base-collector forward bias near 0.3 V at 500 mV
* peak differential in.
xqcp clock_n base_p clock_emitter gnd npn13G2 Nx=1                              ; switched fully from 100 mV peak differential
xqcn clock_p base_n clock_emitter gnd npn13G2 Nx=1
xrcp rail clock_p gnd rppd w=1u l=48u                                           ; 12.5 kohm, 0.35 V swing, 0.4 ns with the gates and wiring
xrcn rail clock_n gnd rppd w=1u l=48u
xmclock clock_emitter ib gnd gnd sg13_hv_nmos w=28u l=1u ng=28 as=9.52p ad=9.52p ps=75u pd=75u   ; 28 uA, drives twelve switch gates
* the clock lines along the row of latches
xcwcp clock_p gnd cparasitic c=15f
xcwcn clock_n gnd cparasitic c=15f

* Divide by 4 or 5
* D1 = NOR(Q2, Q3), D2 = Q1, D3 = Q2 AND M; masters track while the clock is low.
xm1 rail gnd q2p q3p vref m1p m1n clock_n clock_p ib emel_prescaler_nor
xs1 rail gnd m1p m1n q1p q1n clock_p clock_n ib emel_prescaler_latch
xm2 rail gnd q1p q1n m2p m2n clock_n clock_p ib emel_prescaler_latch
xs2 rail gnd m2p m2n q2p q2n clock_p clock_n ib emel_prescaler_latch
xm3 rail gnd q2n modulus_n vref m3p m3n clock_n clock_p ib emel_prescaler_nor
xs3 rail gnd m3p m3n q3p q3n clock_p clock_n ib emel_prescaler_latch

* Divide by 4
* Each stage toggles on the fall of the one before it, the first on Q2's.
xma rail gnd an ap map man q2p q2n ib emel_prescaler_latch lr=191u fingers=3   ; 3 uA at a quarter of the input rate
xsa rail gnd map man ap an q2n q2p ib emel_prescaler_latch lr=191u fingers=3
xmb rail gnd bn bp mbp mbn ap an ib emel_prescaler_latch lr=287u fingers=2     ; 2 uA at an eighth
xsb rail gnd mbp mbn bp bn an ap ib emel_prescaler_latch lr=287u fingers=2

* Modulus control
* mc passes while fdiv is low and is held from fdiv's rise, so a change made
* anywhere in one period sets the next. The stretched cycle, at QA = QB = 1,
* lies wholly in the held half.
* The latch is clocked from fdiv itself, because the output stage's delay into
* 0.5 pF would otherwise close it several ns before the edge that the
* synthesizer sees.
xmpclock fdiv_n fdiv rail rail sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; small, two gates of load
xmnclock fdiv_n fdiv gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The input inverter keeps the pin off every junction, so mc may stay high with pd.
xmpmc mc_n mc rail rail sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; small, mc moves once a period
xmnmc mc_n mc gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnpass mc_n fdiv_n mc_latch gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; least load on the clock
xmppass mc_n fdiv mc_latch rail sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpheld mc_held mc_latch rail rail sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnheld mc_held mc_latch gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpheldn mc_held_n mc_held rail rail sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnheldn mc_held_n mc_held gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnkeep mc_held_n fdiv mc_latch gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpkeep mc_held_n fdiv_n mc_latch rail sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* modulus_n is high unless mc, QA and QB are all high.
xrmod rail modulus_n gnd rppd w=0.5u l=287u                                      ; 150 kohm, 0.3 V at 2 uA
xqgm rail mc_held_n gate_emitter gnd npn13G2 Nx=1
xqga rail an gate_emitter gnd npn13G2 Nx=1
xqgb rail bn gate_emitter gnd npn13G2 Nx=1
xqgr modulus_n vref gate_emitter gnd npn13G2 Nx=1
xmgate gate_emitter ib gnd gnd sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u        ; 2 uA, settles within four input cycles

* Converter to CMOS
* The NMOS pair reads QB near the rail, and its mirror swings convert_out
* far enough to switch an inverter.
xmcp convert_diode bn convert_source gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; short, Vgs near Vbe keeps the drains in saturation
xmcn convert_out bp convert_source gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmpd convert_diode convert_diode rail rail sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; matched pair
xmpo convert_out convert_diode rail rail sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmconv convert_source ib gnd gnd sg13_hv_nmos w=3u l=1u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u   ; 3 uA, about 9 ns from QB to fdiv at slow_cold
xmp1 drive1 convert_out rail rail sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small, its input edge is slow
xmn1 drive1 convert_out gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 drive2 drive1 rail rail sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u          ; fanout of four
xmn2 drive2 drive1 gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 fdiv drive2 rail rail sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u          ; edges of a few ns into 0.5 pF
xmn3 fdiv drive2 gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u

.ends emel_prescaler

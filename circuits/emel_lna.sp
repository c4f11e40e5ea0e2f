* EMEL two-stage LNA

.subckt emel_lna vcc gnd in out ib1 ib2

* Q1 with Miller feedback
xq1a c1 in gnd gnd npn13G2 Nx=2  ; four Nx=2 units give rb near 14 ohm at 200 uA
xq1b c1 in gnd gnd npn13G2 Nx=2
xq1c c1 in gnd gnd npn13G2 Nx=2
xq1d c1 in gnd gnd npn13G2 Nx=2
xrf1 c1 in gnd rppd w=1u l=15.18u  ; 3.97 kohm, sets R_in = 500 ohm with the stage gain of about 7

* Q2 with degeneration and shunt feedback
xq2a out c1 e2 gnd npn13G2 Nx=2  ; twenty units, five times the Q1 area, so that 60 mV across R_E2 holds Q2 at half the Q1 current
xq2b out c1 e2 gnd npn13G2 Nx=2
xq2c out c1 e2 gnd npn13G2 Nx=2
xq2d out c1 e2 gnd npn13G2 Nx=2
xq2e out c1 e2 gnd npn13G2 Nx=2
xq2f out c1 e2 gnd npn13G2 Nx=2
xq2g out c1 e2 gnd npn13G2 Nx=2
xq2h out c1 e2 gnd npn13G2 Nx=2
xq2i out c1 e2 gnd npn13G2 Nx=2
xq2j out c1 e2 gnd npn13G2 Nx=2
xq2k out c1 e2 gnd npn13G2 Nx=2
xq2l out c1 e2 gnd npn13G2 Nx=2
xq2m out c1 e2 gnd npn13G2 Nx=2
xq2n out c1 e2 gnd npn13G2 Nx=2
xq2o out c1 e2 gnd npn13G2 Nx=2
xq2p out c1 e2 gnd npn13G2 Nx=2
xq2q out c1 e2 gnd npn13G2 Nx=2
xq2r out c1 e2 gnd npn13G2 Nx=2
xq2s out c1 e2 gnd npn13G2 Nx=2
xq2t out c1 e2 gnd npn13G2 Nx=2
xre2 e2 gnd gnd rppd w=4u l=8.99u  ; 595 ohm, gm*R_E near 2.3 keeps the Q2 Vbe swing small
xrf2 out c1 gnd rppd w=1u l=10.08u  ; 2.66 kohm, trims the total gain to 17 dB

* Mirror ib1 into the Q1 load
* About 55 uA flows from out through R_F2 into c1 and lifts out to 0.93 V at
* slow_cold. The Q1 source is therefore 1:14 and the Q2 source 1:32, which
* leaves Q1 and Q2 at 194 and 102 uA.
xmr1 ib1 ib1 sr1 vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; 0.63 uA/um keeps ib1 above 0.3 V at slow_cold
xrsr1 vcc sr1 gnd rppd w=1u l=42.53u  ; 11 kohm, 110 mV at 10 uA
xrg1 ib1 g1 gnd rppd w=0.5u l=155.37u  ; 80 kohm with cg1, tau near 0.3 us at slow_cold
xcg1 g1 vcc cap_cmim w=44.72u l=44.72u  ; 3 pF
xmp1 c1 g1 sp1 vcc sg13_hv_pmos w=224u l=0.5u ng=28 as=44.96p ad=42.56p ps=251.24u pd=234.64u  ; 14 times xmr1
xrsp1 vcc sp1 gnd rppd w=4u l=11.96u  ; 786 ohm, 110 mV at 140 uA

* Mirror ib2 into the Q2 load
xmr2 ib2 ib2 sr2 vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same density as xmr1
xrsr2 vcc sr2 gnd rppd w=1u l=85.33u  ; 22 kohm, 110 mV at 5 uA
xrg2 ib2 g2 gnd rppd w=0.5u l=155.37u  ; 80 kohm with cg2, tau near 0.3 us at slow_cold
xcg2 g2 vcc cap_cmim w=44.72u l=44.72u  ; 3 pF
xmp2 out g2 sp2 vcc sg13_hv_pmos w=256u l=0.5u ng=32 as=51.04p ad=48.64p ps=284.76u pd=268.16u  ; 32 times xmr2, 160 uA
xrsp2 vcc sp2 gnd rppd w=4u l=10.43u  ; 688 ohm, 110 mV at 160 uA

* Wire loads
xwin in gnd cparasitic c=30f
xwc1 c1 gnd cparasitic c=30f
xwout out gnd cparasitic c=30f
xwe2 e2 gnd cparasitic c=10f
xwg1 g1 gnd cparasitic c=10f
xwg2 g2 gnd cparasitic c=10f

.ends emel_lna

* EMEL two-stage LNA

.subckt emel_lna vcc gnd in out ib1 ib2

* Q1 with Miller feedback
xq1a c1 in gnd gnd npn13G2 Nx=2  ; four Nx=2 units give rb near 14 ohm at 200 uA
xq1b c1 in gnd gnd npn13G2 Nx=2
xq1c c1 in gnd gnd npn13G2 Nx=2
xq1d c1 in gnd gnd npn13G2 Nx=2
xrf1 c1 in gnd rppd w=1u l=15.12u  ; 3.98 kohm, sets R_in = 500 ohm with the stage gain of about 7

* Q2 with degeneration and shunt feedback
* The light R_F2 leaves c1 at a high impedance, so the first stage carries the
* gain and the second stage's noise is referred through it. The chain gain is
* taken back in the mixer's degeneration.
xq2a out c1 e2 gnd npn13G2 Nx=2  ; ten units, two and a half times the Q1 area, so that 40 mV across R_E2 holds Q2 near 110 uA
xq2b out c1 e2 gnd npn13G2 Nx=2
xq2c out c1 e2 gnd npn13G2 Nx=2
xq2d out c1 e2 gnd npn13G2 Nx=2
xq2e out c1 e2 gnd npn13G2 Nx=2
xq2f out c1 e2 gnd npn13G2 Nx=2
xq2g out c1 e2 gnd npn13G2 Nx=2
xq2h out c1 e2 gnd npn13G2 Nx=2
xq2i out c1 e2 gnd npn13G2 Nx=2
xq2j out c1 e2 gnd npn13G2 Nx=2
xre2 e2 gnd gnd rppd w=4u l=5.21u  ; 350 ohm, small so that its own noise stays under 0.04 of the source's
xrf2 out c1 gnd rppd w=1u l=22.9u  ; 6 kohm, its noise current is a quarter of a 1.5 kohm load's

* Mirror ib1 into the Q1 load
* About 28 uA flows from out through R_F2 into c1 and lifts out to 0.9 V. The
* Q1 source is therefore 1:17 and the Q2 source 1:28, which leaves Q1 and Q2
* at 195 and 110 uA.
xmr1 ib1 ib1 sr1 vcc sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 0.63 uA/um keeps ib1 above 0.3 V at slow_cold
xrsr1 vcc sr1 gnd rppd w=1u l=42.53u  ; 11 kohm, 110 mV at 10 uA
xrg1 ib1 g1 gnd rppd w=0.5u l=155.37u  ; 80 kohm with cg1, tau near 0.3 us at slow_cold
xcg1 g1 vcc cap_cmim w=44.72u l=44.72u  ; 3 pF
xmp1 c1 g1 sp1 vcc sg13_hv_pmos w=272u l=0.5u ng=8 as=61.88p ad=51.68p ps=343.6u pd=275.04u  ; 17 times xmr1, 170 uA, in eight wide fingers to keep the extracted device count low
xrsp1 vcc sp1 gnd rppd w=4u l=9.78u  ; 647 ohm, 110 mV at 170 uA

* Mirror ib2 into the Q2 load
xmr2 ib2 ib2 sr2 vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same density as xmr1
xrsr2 vcc sr2 gnd rppd w=1u l=85.33u  ; 22 kohm, 110 mV at 5 uA
xrg2 ib2 g2 gnd rppd w=0.5u l=155.37u  ; 80 kohm with cg2, tau near 0.3 us at slow_cold
xcg2 g2 vcc cap_cmim w=44.72u l=44.72u  ; 3 pF
xmp2 out g2 sp2 vcc sg13_hv_pmos w=224u l=0.5u ng=7 as=43.52p ad=41.52p ps=262.1u pd=249.2u  ; 28 times xmr2, 140 uA, no more than Q2 and R_F2 need, since its noise lands on out
xrsp2 vcc sp2 gnd rppd w=4u l=11.91u  ; 786 ohm, 110 mV at 140 uA

.ends emel_lna

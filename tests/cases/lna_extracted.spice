* emel_lna, extracted by Magic
.subckt emel_lna vcc gnd in out ib1 ib2
X0 c1 in gnd npn13G2 nx=2
X1 c1 in gnd npn13G2 nx=2
X2 out c1 e2 gnd npn13G2 nx=2
X3 c1 in gnd rppd l=15.18u w=1u
X4 out c1 gnd rppd l=10.08u w=1u
X5 e2 gnd gnd rppd l=8.99u w=4u
X6 c1 g1 sp1 vcc sg13_hv_pmos w=224u l=0.5u ng=28 pre_layout=0
Cw0 c1 gnd 4.21e-15
Cw1 in c1 3.1e-16
Cw2 out gnd 6.02e-15
.ends emel_lna

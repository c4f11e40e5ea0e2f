* emel_mixer, extracted by Magic
.subckt emel_mixer vcc gnd rf lo_p lo_n if irep isw pd
X0 irep base gnd rppd l=133u w=0.5u
X1 rf base cap_cmim l=44.7u w=44.7u
X2 fold base net_20_4_11_2 gnd npn13G2 nx=1
X3 net_20_4_11_2 degen gnd rppd l=24.13u w=2u
X4 if lo_p pair_emitter gnd npn13G2 nx=1
X5 vcc lo_n pair_emitter gnd npn13G2 nx=1
X6 fold pair_emitter cap_cmim l=29.5u w=29.5u
X7 net_70_1_2_2 net_31_2_40_8 gnd rppd l=8.35u w=4u
X8 net_31_2_40_8 fold gnd rppd l=8.35u w=4u
X9 if bleed_filter vcc vcc sg13_hv_pmos ad=66.1p pd=363.2u as=66.1p ps=363.2u
+ w=340u l=1u ng=34 pre_layout=0
X10 bleed_gate net_50_1_2_3 gnd rppd l=24u w=0.5u
X11 net_50_1_2_3 bleed_filter gnd rppd l=24u w=0.5u
X12 vcc bleed_filter cap_cmim l=63u w=63u
X13 pair_emitter tail_gate tail_source gnd sg13_hv_nmos w=220u l=0.5u ng=22 pre_layout=0
X14 isw tail_gate gnd rppd l=38u w=0.5u
X15 bleed_gate isw sink_source gnd sg13_hv_nmos w=5u l=0.5u pre_layout=0
X16 sink_source gnd gnd rppd l=49u w=1u
X17 bleed_gate bleed_gate vcc vcc sg13_hv_pmos w=20u l=1u ng=2 pre_layout=0
X18 vcc if gnd rppd l=38.3u w=1u
X19 isw isw diode_source gnd sg13_hv_nmos w=10u l=0.5u pre_layout=0
X20 diode_source gnd gnd rppd l=24.4u w=1u
X21 irep replica_base replica_emitter gnd npn13G2 nx=1
X22 irep replica_base gnd rppd l=1344u w=0.5u
X23 replica_emitter gnd gnd rsil l=298u w=0.5u
X24 tail_source gnd gnd rppd l=4.7u w=4u
X25 degen gnd gnd rppd l=2.67u w=10u
X26 net_70_1_2_2 pd vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 pre_layout=0
Cw0 fold gnd 3.1e-14
Cw1 if pair_emitter 2.2e-16
Cw2 net_31_2_40_8 gnd 1.04e-15
.ends emel_mixer

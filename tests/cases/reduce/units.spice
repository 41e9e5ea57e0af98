* test input for kaowake.reduce: kw_core as Magic would extract it, arrays of units
.subckt kw_core IN OUT BIAS VDD VSS
X0 mid BIAS VSS rppd l=10u w=1u
X1 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
X2 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.9p ps=5u w=2u l=1u pre_layout=0
X3 VDD BIAS OUT VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u pre_layout=0
X4 OUT BIAS VDD VDD sg13_lv_pmos ad=10p pd=40u as=20p ps=60u w=4u ng=2 l=0.5u pre_layout=0
X5 OUT IN2 mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
X6 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=2u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.461n ps=5.5m w=2u l=1u pre_layout=0
X8 IN OUT cap_cmim w=5u l=5u
X9 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=3.2u w=2u l=1u pre_layout=0
Cw0 IN OUT 1.5e-16
Cw1 OUT VSS 2.25e-15
Cw2 mid VSS 8e-16
Rfloat0 net_1_2 0 1e15
.ends kw_core

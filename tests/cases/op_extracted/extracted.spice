* test input for benches/gen/op_extracted.py: kw_core as Magic would extract it
.subckt kw_core IN OUT VDD VSS
X0 mid IN xa1_s1 VSS sg13_lv_nmos w=2u l=1u
X1 xa1_s1 IN mid VSS sg13_lv_nmos w=2u l=1u
X2 mid mid VDD VDD sg13_lv_pmos w=2u l=0.5u
X3 xa1_s1 VSS VSS rppd l=10u w=1u
X4 OUT mid net_12_3 VSS sg13_lv_nmos w=2u l=1u
X5 OUT mid net_12_3 VSS sg13_lv_nmos w=2u l=1u
X6 VDD OUT OUT VDD sg13_lv_pmos w=2u l=0.5u
X7 net_12_3 VSS VSS rppd l=10u w=1u
.ends

* test input for benches/gen/op_extracted.py: a two-level kw_core of two devices
.subckt kw_amp IN OUT VDD VSS
XM1 OUT IN S1 VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XM2 OUT OUT VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XR1 S1 VSS VSS rppd w=1e-6 l=10e-6 m=1 b=0
.ends
.subckt kw_core IN OUT VDD VSS
XA1 IN MID VDD VSS kw_amp
XA2 MID OUT VDD VSS kw_amp
.ends kw_core

* test input for benches/gen/op_extracted.py: probes of both amplifiers
.control
print @n.xenv.xcore.xa1.xm1.nsg13_lv_nmos[vds] @n.xenv.xcore.xa2.xm1.nsg13_lv_nmos[vds]
print @n.xenv.xcore.xa1.xm2.nsg13_lv_pmos[vds] @n.xenv.xcore.xa2.xm2.nsg13_lv_pmos[vds]
.endc

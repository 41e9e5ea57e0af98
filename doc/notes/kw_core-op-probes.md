# The op bench could not find kw_core's devices on the extracted core

With kw_core simulated as extracted, the op bench stopped with "no such device or model
name n.xenv.xcore.xa1.xm3.nsg13_lv_nmos" at every corner, so op_edge and op_load_vds were
not measured.

Cause: the bench probes each device by its schematic path. Magic's extraction is flat and
numbers its devices X0, X1, ..., and a device drawn with ng fingers comes out as ng
parallel devices. Beside that, the bench still named the first baseband's output
device xenv.xbb.xmio, which the AC-coupled baseband no longer has.

Fix: benches/gen/op_extracted.py types out build/op_extracted.sp from benches/op.sp at
`make netlists`. It maps each probed kw_core device to an extracted device of the same
model and length with its gate, bulk and drain/source pair on the same nets, and stops
when a device maps to none or to more than one net set. The op bench of
signoff/kaowake.toml runs that deck; benches/op.sp stays the deck of the schematic.
The baseband's list now holds its bias, tail, pair and threshold mirror input (MB, MT,
M1, M2, MI), the devices of the first baseband that are still there.

Run after the fix (`signoff sim signoff/kaowake.toml op --samples 0`, extracted core):
op_edge 102.3 mV at ss_hot (MCS of the preamp), 127.2 mV at tt; op_load_vds 0.44 mV at
ff_cold.

The baseband's new bias devices are printed to the run log, outside op_edge (whose row
names the preamp and the core). MIL, which feeds the leak chain's gate bias, is in
triode at ss_hot (-72 mV) and ss_cold (-44 mV), and MK1 and MK2, which hold the output
level, are 86 mV from their edge at ss_hot. kw_bb-headroom.md says what that does.

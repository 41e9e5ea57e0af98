* load: tuned loads MLA and MLB against V*R1/VREF
.include $ROOT/spice/kw_board.spice
.include $ROOT/build/kw_core_series.spice
.csparam vbench={v_host}
.csparam vrefbench={vref_host}
.csparam units=8
.csparam rda={rda_series}
.csparam rdb={rdb_series}

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* current probes at the tuned sources and R1, each behind the drawn strap and via
* resistance of its source path
vsr srp 0 0
rsr sr srp {rsr_series}
vsa sap 0 0
rsa sa sap {rsa_series}
vsb sbp 0 0
rsb sb sbp {rsb_series}
vr1 r1n 0 0

* kw_core alone, quiet RF, its bias outputs into diodes as in the preamp and the baseband
rrf rf 0 1k
xdl iblna iblna 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xdb ibbb ibbb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
* MR's drain path drops rdr_series*I(MR) between its drains and A2's Kelvin tap, where
* A2 holds V: A2 is given V less that drop
hdr v vcore vsr {rdr_series}
xcore rf outa outb vg vg pg pg vcore vref iblna ibbb sr sa sb r1n en vdd 0 kw_core

.control
set num_threads=1
op
let r1 = v(xcore.r1p)/i(vr1)
let target = vbench*r1/vrefbench/units
* OUTA and OUTB read the drains at the isolation resistors: add the drain paths
let ra = v(outa)/i(vsa) + rda
let rb = v(outb)/i(vsb) + rdb
let erra = 100*abs(ra/target - 1)
let errb = 100*abs(rb/target - 1)
let error_pct = erra
if errb > erra
  let error_pct = errb
end
let vg_v = v(vg)
let vmr_mv = 1000*v(xcore.dmr)
let ir1_ua = 1e6*i(vr1)
let imr_ua = 1e6*i(vsr)
let ia_ua = 1e6*i(vsa)
let ib_ua = 1e6*i(vsb)
print r1 target ra rb erra errb
let ab_offset_mv = 1000*(v(outa) - v(outb))
print error_pct vg_v vmr_mv ir1_ua imr_ua ia_ua ib_ua ab_offset_mv
.endc
.end

* vtoi: V-to-I loop gain of A1, MP0 and R1, broken between PGO and PG
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice
.param tv=1 ti=0

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* loop-gain probe: series voltage and shunt current injection
vprobe pgo pg dc 0 ac {tv}
iprobe 0 pg dc 0 ac {ti}

* every mirror that PG feeds, through the preamp and the baseband
rant ant 0 50
ith ith 0 {ith_host}
xenv ant outa outb vg vg pgo pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.control
set num_threads=1
ac dec 20 1e3 1e9
alterparam tv=0
alterparam ti=1
reset
ac dec 20 1e3 1e9

* Middlebrook's double injection
let tv_loop = -ac1.v(pgo)/ac1.v(pg)
let ti_loop = -ac2.i(vprobe)/(ac2.i(vprobe) + 1)
let gain = (tv_loop*ti_loop - 1)/(tv_loop + ti_loop + 2)
let gain_db = db(gain)
let phase_deg = 180*cph(gain)/pi
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_ugf
let dc_gain_db = gain_db[0]
print dc_gain_db ugf_hz pm_deg
.endc
.end

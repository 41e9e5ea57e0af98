* det_split: detector output at -58 dBm with the RF on the pair's gate (mode 1), MLA's gate (mode 2) or both (mode 0)
.include $ROOT/spice/kw_board.spice
.include $ROOT/build/cases/kw_core_split.spice
.param mode=0
.param pdbm=-58
.param emf={2*sqrt(2*50*1e-3*pwr(10, pdbm/10))}
.param pair_on={mode != 2}
.param load_on={mode != 1}

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* CW tone from 1 us, with a 10 ns edge
venv env 0 pwl(0 0 1u 0 1.01u 1)
bant antsrc 0 v = {emf}*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50

* each coupling cap on the preamp output, or on VSS
rpon rf rfp {pair_on ? 1e-3 : 1e9}
rpoff rfp 0 {pair_on ? 1e9 : 1e-3}
rlon rf rfl {load_on ? 1e-3 : 1e9}
rloff rfl 0 {load_on ? 1e9 : 1e-3}

* match, preamp and core as in kw_core_env, loaded by the baseband
ith ith 0 {ith_host}
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en 0 vg vdd 0 kw_lna
xcore rfp rfl outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core_split
xbb outa outb bbp bbn ith ibbb en bbzero vdd 0 kw_bb

.control
set num_threads=1
save v(outa) v(outb) v(rf)
tran 1n 3u 0 25p

let difference = v(outa) - v(outb)
meas tran quiet avg difference from=0.5u to=1u
meas tran loud avg difference from=2.5u to=3u
meas tran rf_high max v(rf) from=2.9u to=3u
meas tran rf_low min v(rf) from=2.9u to=3u
let det_mv = 1000*(loud - quiet)
let rf_mv = 500*(rf_high - rf_low)
let per_rf2 = det_mv/(rf_mv*rf_mv)*1000
print det_mv rf_mv per_rf2
.endc
.end

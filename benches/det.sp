* det: detector output A - B for a -58 dBm tone through the match and the preamp
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice
.param pdbm=-58

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* CW tone from 1 us, with a 10 ns edge
venv env 0 pwl(0 0 1u 0 1.01u 1)
* available power pdbm from 50 ohm: EMF amplitude 2*sqrt(2*50*P)
bant antsrc 0 v = 2*sqrt(0.1*pwr(10, {pdbm}/10))*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50

* match, preamp and core, loaded by the baseband
ith ith 0 {ith_host}
xenv ant outa outb vg vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.control
set num_threads=1
save v(outa) v(outb) v(xenv.rf)
tran 1n 3u 0 25p

* A - B with the tone, less A - B before it, each over whole carrier cycles
let difference = v(outa) - v(outb)
meas tran quiet avg difference from=0.5u to=1u
meas tran loud avg difference from=2.5u to=3u
meas tran rf_high max v(xenv.rf) from=2.9u to=3u
meas tran rf_low min v(xenv.rf) from=2.9u to=3u
let det_mv = 1000*(loud - quiet)
let rf_mv = 500*(rf_high - rf_low)
print det_mv rf_mv
.endc
.end

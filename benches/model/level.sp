* model level: detector output A - B and RF amplitude at one input level pdbm
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* Quiet from the operating point until 0.1 us, then the tone for 0.6 us with a 10 ns edge.
* A - B settles to 0.1% of its level within 0.3 us of a step at tt (the waveform of a run with
* 1.5 us a level), so the last 0.3 us, 120 carrier cycles, is read.
* EMF amplitude 2*sqrt(2*50*P) for an available power P from 50 ohm
venv env 0 pwl(0 0 0.1u 0 0.11u 1)
bant antsrc 0 v = 2*sqrt(0.1*pwr(10, {pdbm}/10))*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50

* match, preamp and core, loaded by the baseband
ith ith 0 {ith_host}
xenv ant outa outb vg vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.control
set num_threads=1
save v(outa) v(outb) v(xenv.rf)
tran 1n 0.7u 0 25p

* A - B over whole carrier cycles, less the quiet level
let difference = v(outa) - v(outb)
meas tran quiet avg difference from=20n to=0.1u
meas tran loud avg difference from=0.4u to=0.7u
let det_mv = 1000*(loud - quiet)

* RF peak to peak at the detector input over the last 0.1 us
meas tran rf_high max v(xenv.rf) from=0.6u to=0.7u
meas tran rf_low min v(xenv.rf) from=0.6u to=0.7u
let rf_mv = 500*(rf_high - rf_low)
print det_mv rf_mv
.endc
.end

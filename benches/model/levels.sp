* model levels: detector output A - B and RF amplitude at four input levels
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* Quiet until 0.5 us, then -64, -61, -58 and -50 dBm for 0.6 us each, with 10 ns edges: A - B
* settles to 0.1% of its level within 0.3 us of a step at tt (a run with the first plan of 1.5 us
* a level, its waveform read), so the last 0.3 us of each level, 120 carrier cycles, is read.
* amp is the EMF amplitude, 2*sqrt(2*50*P) for an available power P from 50 ohm.
.param a64={2*sqrt(0.1*pwr(10, -6.4))} a61={2*sqrt(0.1*pwr(10, -6.1))}
.param a58={2*sqrt(0.1*pwr(10, -5.8))} a50={2*sqrt(0.1*pwr(10, -5.0))}
vamp amp 0 pwl(0 0 0.5u 0 0.51u {a64} 1.1u {a64} 1.11u {a61} 1.7u {a61} 1.71u {a58}
+ 2.3u {a58} 2.31u {a50} 2.9u {a50})
bant antsrc 0 v = v(amp)*sin(2*pi*400e6*time)
rant antsrc ant 50

* match, preamp and core, loaded by the baseband
ith ith 0 {ith_host}
xenv ant outa outb vg vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.control
set num_threads=1
save v(outa) v(outb) v(xenv.rf)
tran 1n 2.9u 0 25p

* A - B over whole carrier cycles in the last 0.3 us of each level, less the quiet level
let difference = v(outa) - v(outb)
meas tran quiet avg difference from=0.2u to=0.5u
meas tran ab64 avg difference from=0.8u to=1.1u
meas tran ab61 avg difference from=1.4u to=1.7u
meas tran ab58 avg difference from=2u to=2.3u
meas tran ab50 avg difference from=2.6u to=2.9u
let det64_mv = 1000*(ab64 - quiet)
let det61_mv = 1000*(ab61 - quiet)
let det58_mv = 1000*(ab58 - quiet)
let det50_mv = 1000*(ab50 - quiet)
print det64_mv det61_mv det58_mv det50_mv

* RF peak to peak at the detector input over the last 0.1 us of each level
meas tran h64 max v(xenv.rf) from=1u to=1.1u
meas tran l64 min v(xenv.rf) from=1u to=1.1u
meas tran h61 max v(xenv.rf) from=1.6u to=1.7u
meas tran l61 min v(xenv.rf) from=1.6u to=1.7u
meas tran h58 max v(xenv.rf) from=2.2u to=2.3u
meas tran l58 min v(xenv.rf) from=2.2u to=2.3u
meas tran h50 max v(xenv.rf) from=2.8u to=2.9u
meas tran l50 min v(xenv.rf) from=2.8u to=2.9u
let rf64_mv = 500*(h64 - l64)
let rf61_mv = 500*(h61 - l61)
let rf58_mv = 500*(h58 - l58)
let rf50_mv = 500*(h50 - l50)
print rf64_mv rf61_mv rf58_mv rf50_mv
.endc
.end

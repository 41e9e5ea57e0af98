* model levels: detector output A - B and RF amplitude at four input levels
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_core_env.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* Quiet until 1 us, then -64, -61, -58 and -50 dBm for 1.5 us each, with 10 ns edges.
* amp is the EMF amplitude, 2*sqrt(2*50*P) for an available power P from 50 ohm.
.param a64={2*sqrt(0.1*pwr(10, -6.4))} a61={2*sqrt(0.1*pwr(10, -6.1))}
.param a58={2*sqrt(0.1*pwr(10, -5.8))} a50={2*sqrt(0.1*pwr(10, -5.0))}
vamp amp 0 pwl(0 0 1u 0 1.01u {a64} 2.5u {a64} 2.51u {a61} 4u {a61} 4.01u {a58}
+ 5.5u {a58} 5.51u {a50} 7u {a50})
bant antsrc 0 v = v(amp)*sin(2*pi*400e6*time)
rant antsrc ant 50

* match, preamp and core, loaded by the baseband
ith ith 0 {ith_host}
xenv ant outa outb vg vg pg pg v vref 0 0 0 0 en ith vdd 0 kw_core_env

.control
set num_threads=1
save v(outa) v(outb) v(xenv.rf)
tran 1n 7u 0 25p

* A - B over whole carrier cycles in the last 0.5 us of each level, less the quiet level
let difference = v(outa) - v(outb)
meas tran quiet avg difference from=0.5u to=1u
meas tran ab64 avg difference from=2u to=2.5u
meas tran ab61 avg difference from=3.5u to=4u
meas tran ab58 avg difference from=5u to=5.5u
meas tran ab50 avg difference from=6.5u to=7u
let det64_mv = 1000*(ab64 - quiet)
let det61_mv = 1000*(ab61 - quiet)
let det58_mv = 1000*(ab58 - quiet)
let det50_mv = 1000*(ab50 - quiet)
print det64_mv det61_mv det58_mv det50_mv

* RF peak to peak at the detector input over the last 0.1 us of each level
meas tran h64 max v(xenv.rf) from=2.4u to=2.5u
meas tran l64 min v(xenv.rf) from=2.4u to=2.5u
meas tran h61 max v(xenv.rf) from=3.9u to=4u
meas tran l61 min v(xenv.rf) from=3.9u to=4u
meas tran h58 max v(xenv.rf) from=5.4u to=5.5u
meas tran l58 min v(xenv.rf) from=5.4u to=5.5u
meas tran h50 max v(xenv.rf) from=6.9u to=7u
meas tran l50 min v(xenv.rf) from=6.9u to=7u
let rf64_mv = 500*(h64 - l64)
let rf61_mv = 500*(h61 - l61)
let rf58_mv = 500*(h58 - l58)
let rf50_mv = 500*(h50 - l50)
print rf64_mv rf61_mv rf58_mv rf50_mv
.endc
.end

* blank: detector output with the preamp blanked by ZERO and released, tone at pdbm
.include $ROOT/spice/kw_board.spice
.param pdbm=-50

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* ZERO high, released at 1 us with no RF, raised again at 3 us with the tone on
vzero zero 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 3u 0 3.01u {vdd})

* CW tone from 2 us
venv env 0 pwl(0 0 2u 0 2.01u 1)
* available power pdbm from 50 ohm: EMF amplitude 2*sqrt(2*50*P)
bant antsrc 0 v = 2*sqrt(0.1*pwr(10, {pdbm}/10))*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50

* match, preamp and core as in kw_core_env, loaded by the baseband
ith ith 0 {ith_host}
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en zero vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
xbb outa outb bbp bbn ith ibbb en bbzero vdd 0 kw_bb

* Trapezoidal integration at a 100 ps maximum step: gear damps the 400 MHz carrier at
* that step, while trap keeps its amplitude and gives the outputs, the leak and the step
* after the release of gear at 25 ps within 0.3% in a tenth of the time (ss_cold)
.options method=trap

.control
set num_threads=1
save v(outa) v(outb)
tran 1n 4u 0 100p

* A - B over whole carrier cycles
let difference = v(outa) - v(outb)
meas tran quiet_blanked avg difference from=0.6u to=1u
meas tran quiet_open avg difference from=1.5u to=2u
meas tran loud_open avg difference from=2.6u to=3u
meas tran loud_blanked avg difference from=3.6u to=4u
let open_mv = 1000*(loud_open - quiet_open)
let blanked_mv = 1000*(loud_blanked - quiet_blanked)
let blank_db = 20*log10(abs(open_mv/blanked_mv))
let leak_mv = abs(blanked_mv)

* what is left of the release 0.5 us after ZERO falls
let release_uv = 1e6*abs(quiet_open - quiet_blanked)

* largest swing of A - B while the preamp comes back
meas tran kick_high max difference from=1u to=1.5u
meas tran kick_low min difference from=1u to=1.5u
let kick_mv = 1000*max(abs(kick_high - quiet_blanked), abs(kick_low - quiet_blanked))
print open_mv blanked_mv leak_mv blank_db release_uv kick_mv
.endc
.end

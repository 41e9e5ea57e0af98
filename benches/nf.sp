* nf: board match and preamp at 400 MHz from 50 ohm, into the detector input
.include $ROOT/spice/kw_board.spice

* supplies and references
vdd vdd 0 {vdd}
vddlna vddlna 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs

* antenna
* The source resistor is noiseless, so the noise analysis returns everything else
* and the source's own share is added below as 4*k*290*50.
vs src 0 dc 0 ac 1
rs src ant 50 noisy=0
xmatch ant rfin 0 kw_match

* preamp into the detector, which also supplies its bias current
xlna rfin rf iblna en 0 vg vddlna 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
ith ith 0 {ith_host}
xbb outa outb bbp bbn ith ibbb en bbzero vdd 0 kw_bb

.control
set num_threads=1

noise v(rf) vs lin 1 400meg 400meg 1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let rl_noise_nv = 1e9*onoise_n.xlna.xrl.nr1
print nf_db
print rl_noise_nv

save v(rf) v(rfin) v(ant) v(src) i(vddlna)
ac lin 1 400meg 400meg
let gain_db = db(v(rf)/v(rfin))
let match_db = db(v(rfin)/v(ant))
let ant_rf_db = db(2*v(rf)/v(src))
print gain_db
print match_db
print ant_rf_db

tran 0.1n 20n
let idd_ma = -1000*mean(i(vddlna))
print idd_ma
.endc
.end

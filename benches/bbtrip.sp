kaowake baseband: threshold referred to A - B, gain, pole and supply current of kw_bb

.include $ROOT/spice/kw_board.spice

* supplies and references, kw_bb on its own supply for its current
vdd vdd 0 {vdd}
vddbb vddbb 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* quiet antenna
rant ant 0 50

* kw_core_env with the comparator on the baseband as in kw_rx, its clock held low. kw_core
* is placed at the top level because signoff renames xcore.xdet.da to the extracted core's
* net only there, so the deck runs on the schematic and the extracted core alike.
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en zero vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
xbb outa outb outp outn ith ibbb en zero vddbb 0 kw_bb
rclk clk 0 1k
xcmp outp outn clk en dout vdd 0 kw_cmp

* test current between the detector's drains, into A
itest xcore.xdet.db xcore.xdet.da dc 0 ac 1

.control
set num_threads=1
save v(outa) v(outb) v(outp) v(outn) v(xbb.refh) v(xbb.refl) i(vddbb)

* the references after ZERO has fallen (the delay capacitor is open at DC)
op
let threshold_mv = 1e3*(v(xbb.refh) - v(xbb.refl))
let vcm_cmp = (v(outp) + v(outn))/2
let shift_mv = 1e3*(vcm_cmp - (v(xbb.refh) + v(xbb.refl))/2)
print threshold_mv vcm_cmp shift_mv

* gain from A - B to OUTP - OUTN far above the leaks' corner and below the poles; the pole
* and the leaks' time constant from the drains' current, so the detector's pole is in it
ac dec 50 1 1g
let ab_mag = mag(v(outa) - v(outb))
let vout_mag = mag(v(outp) - v(outn))
let vout_db = db(v(outp) - v(outn))
let gain_all = vout_mag/ab_mag
meas ac gain find gain_all at=100k
meas ac mid_db find vout_db at=100k
let corner_db = mid_db - 3.0103
meas ac pole_hz when vout_db=corner_db fall=1
meas ac leak_hz when vout_db=corner_db rise=1
let leak_us = 1e6/(2*pi*leak_hz)
print leak_us
let pole_mhz = 1e-6*pole_hz
print pole_mhz

* each pole on its own: the detector's from the drains to A - B, the baseband's from A - B
* to OUTP - OUTN with the detector as its source
let ab_db = db(v(outa) - v(outb))
meas ac ab_low_db find ab_db at=1k
let ab_corner_db = ab_low_db - 3.0103
meas ac det_pole_hz when ab_db=ab_corner_db fall=1
let det_pole_mhz = 1e-6*det_pole_hz
print det_pole_mhz
let gain_db = db(gain_all)
let bb_corner_db = db(gain) - 3.0103
meas ac bb_pole_hz when gain_db=bb_corner_db fall=1
let bb_pole_mhz = 1e-6*bb_pole_hz
print bb_pole_mhz

* threshold over the gain
let trip_mv = op1.threshold_mv/gain
print trip_mv

* EN is high in the operating point, so the transient starts with ZERO already low
tran 1n 2u
meas tran idd_a avg i(vddbb) from=1u to=2u
let idd_ua = -1e6*idd_a
print idd_ua
.endc

.end

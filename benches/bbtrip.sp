kaowake baseband: threshold referred to A - B, gain, pole and supply current of kw_bb

.include $ROOT/spice/kw_board.spice

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd}

* detector outputs A and B: 830 ohm and 0.1 pF each around V
vcm cm 0 {v_host}
vd d 0 dc 0 ac 1
ea a cm d 0 0.5
eb b cm d 0 -0.5
ra a inp 830
rb b inn 830
ca inp 0 0.1p
cb inn 0 0.1p

* IB sink of kw_core and the host's threshold current
iib ib 0 20u
iith ith 0 {ith_host}

xbb inp inn outp outn ith ib en zero vdd 0 kw_bb
czero zero 0 0.3p

* comparator inputs as the load, held in reset
rclk clk 0 1k
xcmp outp outn clk en dout vddc 0 kw_cmp

.control
set num_threads=1
save v(outp) v(outn) v(xbb.refh) v(xbb.refl) i(vdd)

* the references after ZERO has fallen (the delay capacitor is open at DC)
op
let threshold_mv = 1e3*(v(xbb.refh) - v(xbb.refl))
let vcm_cmp = (v(outp) + v(outn))/2
let shift_mv = 1e3*(vcm_cmp - (v(xbb.refh) + v(xbb.refl))/2)
print threshold_mv vcm_cmp shift_mv

* gain from A - B to OUTP - OUTN, far above the leaks' corner and below the pole, and the
* leaks' time constant from the low corner
ac dec 50 1 1g
let vout_mag = mag(v(outp) - v(outn))
let vout_db = db(v(outp) - v(outn))
meas ac gain find vout_mag at=100k
meas ac mid_db find vout_db at=100k
let corner_db = mid_db - 3.0103
meas ac pole_hz when vout_db=corner_db fall=1
meas ac leak_hz when vout_db=corner_db rise=1
let leak_us = 1e6/(2*pi*leak_hz)
print leak_us
let pole_mhz = 1e-6*pole_hz
print pole_mhz

* threshold over the gain
let trip_mv = op1.threshold_mv/gain
print trip_mv

tran 1n 12u
meas tran idd_a avg i(vdd) from=10u to=12u
let idd_ua = -1e6*idd_a
print idd_ua
.endc

.end

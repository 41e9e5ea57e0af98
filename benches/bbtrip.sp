kaowake baseband: trip point, gain, pole and supply current of kw_bb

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

* IB sink of kw_core and the threshold current
iib ib 0 20u
* the threshold current of kw_board.spice: trip about 4.0 mV at tt
iith ith 0 {ith_host}

xbb inp inn outp outn ith ib en vdd 0 kw_bb

* comparator inputs as the load, held in reset
rclk clk 0 1k
xcmp outp outn clk en dout vddc 0 kw_cmp

.control
set num_threads=1
save v(outp) v(outn) i(vdd)

op
let vcm_out = (v(outp) + v(outn))/2
print vcm_out

dc vd -10m 10m 0.02m
let vout = v(outp) - v(outn)
meas dc trip_v when vout=0
let trip_mv = 1e3*trip_v
print trip_mv

ac dec 50 1k 1g
let vout_mag = mag(v(outp) - v(outn))
let vout_db = db(v(outp) - v(outn))
meas ac gain find vout_mag at=1k
meas ac low_db find vout_db at=1k
let corner_db = low_db - 3.0103
meas ac pole_hz when vout_db=corner_db fall=1
let pole_mhz = 1e-6*pole_hz
print pole_mhz

tran 1n 2u
meas tran idd_a avg i(vdd) from=1u to=2u
let idd_ua = -1e6*idd_a
print idd_ua
.endc

.end

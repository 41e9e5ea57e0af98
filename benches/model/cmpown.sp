* model comparator noise: kw_cmp's own noise at its preamp output, referred to its inputs
.include $ROOT/spice/kw_board.spice

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd}

* the baseband at its operating point after the zeroing sets the comparator's inputs
vcm cm 0 {v_host}
vd d 0 dc 0
ea a cm d 0 0.5
eb b cm d 0 -0.5
ra a inp 830
rb b inn 830
ca inp 0 0.1p
cb inn 0 0.1p
iib ib 0 20u
iith ith 0 {ith_host}
xbb inp inn outp outn ith ib en zero vdd 0 kw_bb
czero zero 0 0.3p

* A test current between the comparator inputs gives the preamp's gain. The clock is
* held low, so the preamp runs and the latch stays in reset.
iab outp outn dc 0 ac 1
rclk clk 0 1k
xcmp outp outn clk en dout vddc 0 kw_cmp

.control
set num_threads=1
ac dec 20 1k 1g
let preamp = mag(v(xcmp.pp) - v(xcmp.pn))/mag(v(outp) - v(outn))
meas ac preamp_gain find preamp at=100k
print preamp_gain

* Every device's share of the noise at the preamp output, integrated from 1 kHz to
* 1 GHz, is printed, so that the model can keep the comparator's own devices.
noise v(xcmp.pp, xcmp.pn) iab dec 20 1k 1g 1
setplot noise2
print all
.endc
.end

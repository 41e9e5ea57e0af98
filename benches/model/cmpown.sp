* model comparator noise: kw_cmp's own noise at its preamp output, referred to its inputs
.include $ROOT/spice/kw_board.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* quiet antenna, and kw_core_env, whose baseband sets the comparator's inputs
rant ant 0 50
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en zero vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
xbb outa outb outp outn ith ibbb en zero vdd 0 kw_bb

* A test current between the comparator inputs gives the preamp's gain. The clock is
* held low, so the preamp runs and the latch stays in reset.
iab outp outn dc 0 ac 1
rclk clk 0 1k
xcmp outp outn clk en dout vdd 0 kw_cmp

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

* model step: baseband response to a step at A - B after the zeroing, for the pulse response
.include $ROOT/spice/kw_board.spice

* supplies and references
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* quiet antenna
rant ant 0 50

* kw_core_env with the comparator on the baseband as in kw_rx, its clock held low; kw_core
* at the top level, so that xcore.xdet.da is renamed for the extracted core
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en zero vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
xbb outa outb outp outn ith ibbb en zero vdd 0 kw_bb
rclk clk 0 1k
xcmp outp outn clk en dout vdd 0 kw_cmp

* A - B steps by 1 mV at 1 us. EN is high in the operating point, where the delay capacitor
* is open and ZERO is already low. The step is a current between the detector's drains, so
* it passes the detector's own output pole; gstep is set to one over the detector's
* transresistance before the transient.
vd d 0 ac 1 pwl(0 0 1u 0 1.001u 1m)
gstep xcore.xdet.db xcore.xdet.da d 0 0.1m

.control
set num_threads=1
save v(outa) v(outb) v(outp) v(outn) v(zero)

ac lin 1 1k 1k
let transresistance = mag(v(outa) - v(outb))/@gstep[gain]
alter @gstep[gain] = 1/transresistance
print transresistance

tran 1n 10.1u 0 2n
linearize v(outa) v(outb) v(outp) v(outn) v(zero)
let ab = v(outa) - v(outb)
let cmp = v(outp) - v(outn)
let zero = v(zero)
set wr_singlescale
set wr_vecnames
wrdata step.dat ab cmp zero
.endc
.end

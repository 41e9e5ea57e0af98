* model step: baseband response to a step at A - B after the zeroing, for the pulse response
.include $ROOT/spice/kw_board.spice

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd}

* A - B steps by 1 mV at 9 us, after ZERO has fallen at every corner
vd d 0 pwl(0 0 9u 0 9.001u 1m)

* detector outputs A and B: 830 ohm and 0.1 pF each around V
vcm cm 0 {v_host}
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
save v(d) v(outp) v(outn) v(zero)
tran 1n 18u 0 2n
linearize v(d) v(outp) v(outn) v(zero)
let ab = v(d)
let cmp = v(outp) - v(outn)
let zero = v(zero)
set wr_singlescale
set wr_vecnames
wrdata step.dat ab cmp zero
.endc
.end

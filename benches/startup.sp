* startup: kw_rx from EN rising, no RF, through the zeroing until the chain is settled
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_rx.spice

* supplies and references
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ven enin 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* 8 MHz clock from 50 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clksrc clk 50

* quiet antenna
rant ant 0 50
xmatch ant rfin 0 kw_match
rtestin testin 0 50
xrx rfin testin ant dout clk en zero v vref ith 0 0 vdd 0 kw_rx

* DOUT and ZERO each into one logic input, DOUT with 20 fF
xinvp doutb dout vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cdout dout 0 20f
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(xrx.vg) v(xrx.outa) v(xrx.outb) v(xrx.cmpp) v(xrx.cmpn) v(zero) v(dout)
tran 1n 15u 0 1n

* settling and the fall of ZERO are read by the post script
linearize v(xrx.vg) v(xrx.outa) v(xrx.outb) v(xrx.cmpp) v(xrx.cmpn) v(zero) v(dout)
let vg = v(xrx.vg)
let det = v(xrx.outa) - v(xrx.outb)
let cmp = v(xrx.cmpp) - v(xrx.cmpn)
let zero = v(zero)
let dout_end_v = v(dout)[length(vg) - 1]
print dout_end_v
set wr_singlescale
set wr_vecnames
wrdata startup.dat vg det cmp zero
.endc
.end

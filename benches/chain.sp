* chain: the wake-up word at -50 dBm through the board match into kw_rx
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_rx.spice
.param pdbm=-50
.param emf={2*sqrt(2*50*1e-3*pwr(10, pdbm/10))}
.csparam vsupply={vdd}

* supplies and references
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* 8 MHz clock, rising edges at 1 ns + n*125 ns, from 50 ohm
* Each bit's last edge, where it is decided, falls 376 ns into the bit. That is the
* worst clock phase: the earliest last edge leaves the least time to settle.
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clksrc clk 50

* OOK envelope with 10 ns edges: 0, 0, then B2C6 MSB first at 2 Mb/s from 1 us
venv env 0 pwl(0 0 2u 0 2.01u 1 2.5u 1 2.51u 0 3u 0 3.01u 1 4u 1 4.01u 0 5u 0 5.01u 1 5.5u 1
+ 5.51u 0 6u 0 6.01u 1 7u 1 7.01u 0 8.5u 0 8.51u 1 9.5u 1 9.51u 0)

* antenna: 400 MHz carrier from 50 ohm, the attenuator joins ANT
bant antsrc 0 v = {emf}*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50
xmatch ant rfin 0 kw_match
rtestin testin 0 50

* receiver, self-test off
xrx rfin testin ant dout clk en v vref ith 0 0 vdd 0 kw_rx

* DOUT into one logic input and 20 fF
xinvp doutb dout vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cdout dout 0 20f

.control
set num_threads=1
save v(dout) v(xrx.cmpp) v(xrx.cmpn) i(vdd)
tran 1n 10.1u 0 50p
meas tran ivdd avg i(vdd) from=1u to=10u
let power_mw = -1000*vsupply*ivdd
print power_mw

* decisions and margin are read by the post script from a 1 ns grid
linearize v(dout) v(xrx.cmpp) v(xrx.cmpn)
let dout = v(dout)
let cmpp = v(xrx.cmpp)
let cmpn = v(xrx.cmpn)
set wr_singlescale
set wr_vecnames
wrdata chain.dat dout cmpp cmpn
.endc
.end

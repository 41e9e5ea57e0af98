* chain: the wake-up word through the board match into kw_rx, from the release of its zeroing
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_rx.spice
.param pdbm=-50
.csparam vsupply={vdd}

* supplies and references
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* 8 MHz clock from 50 ohm, rising edges at clkdelay + n*125 ns
* With clkdelay = 1 ns each bit's last edge, where it is decided, falls 376 ns into the
* bit. That is the worst clock phase: the earliest last edge leaves the least time to settle.
.param clkdelay=1n
vclk clksrc 0 pulse(0 {vdd} {clkdelay} 0.2n 0.2n 62.3n 125n)
rclk clksrc clk 50

* OOK envelope with 10 ns edges: 0, 0, then the word MSB first at 2 Mb/s from 1 us
* (0xB2C6 by default; the bit parameters were typed out by a short script)
.param word=45766
.param b15={floor(word/32768) - 2*floor(word/65536)}
.param b14={floor(word/16384) - 2*floor(word/32768)}
.param b13={floor(word/8192) - 2*floor(word/16384)}
.param b12={floor(word/4096) - 2*floor(word/8192)}
.param b11={floor(word/2048) - 2*floor(word/4096)}
.param b10={floor(word/1024) - 2*floor(word/2048)}
.param b9={floor(word/512) - 2*floor(word/1024)}
.param b8={floor(word/256) - 2*floor(word/512)}
.param b7={floor(word/128) - 2*floor(word/256)}
.param b6={floor(word/64) - 2*floor(word/128)}
.param b5={floor(word/32) - 2*floor(word/64)}
.param b4={floor(word/16) - 2*floor(word/32)}
.param b3={floor(word/8) - 2*floor(word/16)}
.param b2={floor(word/4) - 2*floor(word/8)}
.param b1={floor(word/2) - 2*floor(word/4)}
.param b0={floor(word/1) - 2*floor(word/2)}
venv env 0 pwl(0 0 2u 0 2.01u {b15} 2.5u {b15} 2.51u {b14} 3u {b14} 3.01u {b13} 3.5u {b13} 3.51u
+ {b12} 4u {b12} 4.01u {b11} 4.5u {b11} 4.51u {b10} 5u {b10} 5.01u {b9} 5.5u {b9} 5.51u {b8} 6u
+ {b8} 6.01u {b7} 6.5u {b7} 6.51u {b6} 7u {b6} 7.01u {b5} 7.5u {b5} 7.51u {b4} 8u {b4} 8.01u
+ {b3} 8.5u {b3} 8.51u {b2} 9u {b2} 9.01u {b1} 9.5u {b1} 9.51u {b0} 10u {b0} 10.01u 0)

* antenna: 400 MHz carrier from 50 ohm, the attenuator joins ANT
* available power pdbm from 50 ohm: EMF amplitude 2*sqrt(2*50*P)
bant antsrc 0 v = 2*sqrt(0.1*pwr(10, {pdbm}/10))*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50
xmatch ant rfin 0 kw_match
rtestin testin 0 50

* receiver, self-test off
xrx rfin testin ant dout clk en zero v vref ith 0 0 vdd 0 kw_rx

* zeroing at the start
* The operating point is solved with kw_bb's delay node held under the trip of its sensing
* inverter, so ZERO is high and the switches charge C_c. The inverter trips at vdd/3 + 0.11 V
* within 7 mV at the four corners, so the node starts 18 to 27 mV under it and ZERO falls
* 0.24 to 0.57 us into the run, in time for the release to settle before the first decision.
.ic v(xrx.xbb.dly)={vdd/3 + 0.085}

* DOUT and ZERO each into one logic input, DOUT with 20 fF
xinvp doutb dout vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cdout dout 0 20f
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(dout) v(xrx.cmpp) v(xrx.cmpn) v(clk) v(env) v(zero) i(vdd)
tran 1n 10.1u 0 50p
let tran_points = length(time)
print tran_points
meas tran ivdd avg i(vdd) from=1u to=10u
let power_mw = -1000*vsupply*ivdd
print power_mw

* the release, bits, decisions and margin are read by the post script from a 1 ns grid
linearize v(dout) v(xrx.cmpp) v(xrx.cmpn) v(clk) v(env) v(zero)
let dout = v(dout)
let cmpp = v(xrx.cmpp)
let cmpn = v(xrx.cmpn)
let clk = v(clk)
let env = v(env)
let zero = v(zero)
set wr_singlescale
set wr_vecnames
wrdata chain.dat dout cmpp cmpn clk env zero
.endc
.end

* wake: kw_rx from EN rising while the host already repeats the word at -50 dBm
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_rx.spice
.param pdbm=-50

* The word repeats back to back, each copy starting at lag + n*8 us. lag places the fall
* of ZERO inside a one. With restart = 1 the receiver starts enabled and EN is low for
* 1 us before it rises again, so the second zeroing follows a short off time.
.param word=45766 lag=0 restart=0 tb=0.5u
.csparam lag={lag}

* supplies and references
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ven enin 0 pwl(0 {restart*vdd} 0.5u {restart*vdd} 0.501u 0 1.5u 0 1.501u {vdd})
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* 8 MHz clock from 50 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clksrc clk 50

* the host's word: slot counts bits from lag, pos is the bit's place in the word (0 = MSB)
bslot slot 0 v = floor((time - {lag})/{tb} + 64)
bpos pos 0 v = v(slot) - 16*floor(v(slot)/16)
* word + 0.5 keeps each quotient half a step of its last bit away from an integer, since
* pow() is not exact and floor() of a quotient a hair under an integer takes one off
benv env 0 v = floor(({word} + 0.5)/pow(2, 15 - v(pos))) - 2*floor(({word} + 0.5)/pow(2, 16 - v(pos)))

* antenna: 400 MHz carrier from 50 ohm
* available power pdbm from 50 ohm: EMF amplitude 2*sqrt(2*50*P)
bant antsrc 0 v = 2*sqrt(0.1*pwr(10, {pdbm}/10))*v(env)*sin(2*pi*400e6*time)
rant antsrc ant 50
xmatch ant rfin 0 kw_match
rtestin testin 0 50
xrx rfin testin ant dout clk en zero v vref ith 0 0 vdd 0 kw_rx

* DOUT and ZERO each into one logic input, DOUT with 20 fF
xinvp doutb dout vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cdout dout 0 20f
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* Trapezoidal integration at a 100 ps maximum step, as in the chain deck: gear damps the
* 400 MHz carrier at that step, while trap keeps its amplitude
.options method=trap

.control
set num_threads=1
save v(dout) v(xrx.cmpp) v(xrx.cmpn) v(clk) v(env) v(zero) v(pos)

* until the end of the first whole word that starts 10 us after EN rises
let first = lag + 8e-6*ceil((11.5e-6 - lag)/8e-6)
let tstop = first + 8.1e-6
tran 1n $&tstop 0 100p

linearize v(dout) v(xrx.cmpp) v(xrx.cmpn) v(clk) v(env) v(zero) v(pos)
let dout = v(dout)
let cmpp = v(xrx.cmpp)
let cmpn = v(xrx.cmpn)
let clk = v(clk)
let env = v(env)
let zero = v(zero)
let pos = v(pos)
set wr_singlescale
set wr_vecnames
wrdata wake.dat dout cmpp cmpn clk env zero pos
.endc
.end

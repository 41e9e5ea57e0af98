* selftest: kw_rx in self-test from EN rising, the tester's tone at TESTIN, kw_selftest in d_cosim
.include $ROOT/spice/kw_board.spice
.include $ROOT/spice/kw_rx.spice
.param ptest=-10

* supplies and references
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ven enin 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* host's self-test inputs, ST_EN with EN
vrst rstsrc 0 pwl(0 0 0.25u 0 0.251u {vdd})
vsten stensrc 0 pwl(0 0 0.5u 0 0.501u {vdd})

* 8 MHz clock from 50 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clksrc clk 50

* tester's tone: 400 MHz CW from 50 ohm, EMF amplitude 2*sqrt(2*50*P)
vtone tonesrc 0 sin(0 {2*sqrt(0.1*pwr(10, ptest/10))} 400meg)
rtone tonesrc testin 50

* quiet antenna, the attenuator joins ANT
rant ant 0 50
xmatch ant rfin 0 kw_match
xrx rfin testin ant dout clk en zero v vref ith att_on test vdd 0 kw_rx

* DOUT and ZERO each into one logic input, DOUT with 20 fF
xinvp doutb dout vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xinvn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cdout dout 0 20f
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* logic output stage into kw_att
.subckt logic_buffer in out vdd vss
* first stage as small as a logic input
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* second stage of about a small standard cell's strength
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends logic_buffer

xattbuf att_on_drive att_on vddb 0 logic_buffer
xtestbuf test_drive test vddb 0 logic_buffer

* Every XSPICE delay is set here, because each defaults to 1 ns. The three input
* bridges share one delay, so the logic sees DOUT move after CLK exactly as the
* comparator drives it, and 100 ps stands for the flip-flops' clock to output.
abridge [clk rstsrc stensrc zero dout] [clk_d rst_n_d st_en_d zero_d dout_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aselftest [clk_d rst_n_d st_en_d zero_d dout_d] [att_on_d test_d st_done_d st_pass_d st_err_d] kw_selftest
.model kw_selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kw_selftest_cosim.vvp"] delay=100p
aout [att_on_d test_d st_done_d st_pass_d st_err_d] [att_on_drive test_drive st_done st_pass st_err] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
set num_threads=1
save v(att_on) v(xrx.cmpp) v(xrx.cmpn) v(clk) v(zero) v(st_err) v(st_done) v(st_pass)

* ST_DONE rises 11.75 to 11.9 us after ZERO falls, and ZERO may fall 7.5 us after EN
tran 1n 20.5u 0 50p

* the frame, bits and margins are read by the post script from a 1 ns grid
linearize v(att_on) v(xrx.cmpp) v(xrx.cmpn) v(clk) v(zero) v(st_err) v(st_done) v(st_pass)
let att_on = v(att_on)
let cmpp = v(xrx.cmpp)
let cmpn = v(xrx.cmpn)
let clk = v(clk)
let zero = v(zero)
let st_err = v(st_err)
let st_done = v(st_done)
let st_pass = v(st_pass)
set wr_singlescale
set wr_vecnames
wrdata selftest.dat att_on cmpp cmpn clk zero st_err st_done st_pass
.endc
.end

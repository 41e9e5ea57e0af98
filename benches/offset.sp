kaowake chain offset after zeroing: trip point of kw_bb and kw_cmp read from the decisions

.include $ROOT/spice/kw_board.spice

* supplies, EN from the host through 100 ohm at 0.5 us
vdd vdd 0 {vdd}
ven enr 0 PWL(0 0 0.5u 0 0.501u {vdd})
ren enr en 100

* 8 MHz clock from 50 ohm, rising edges at 1 ns + k*125 ns
vclk clkr 0 PULSE(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clkr clk 50

* A - B: 5 mV of detector offset while ZERO is high, then a ramp of 6 uV per clock
* from 0.15 mV to 0.75 mV above it (9 us to 21.5 us)
.param offset=5m
vd d 0 PWL(0 {offset} 8.5u {offset} 8.6u {offset + 0.15m} 9u {offset + 0.15m} 21.5u {offset + 0.75m})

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
xcmp outp outn clk en dout vdd 0 kw_cmp

* DOUT load: one logic input and 20 fF
xlp lo dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xln lo dout 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
cl dout 0 20f

.control
set num_threads=1
save v(d) v(zero) v(dout) v(outp) v(outn) v(xbb.refh) v(xbb.refl)

tran 0.5n 21.6u
let ab = v(d)
let cmp = v(outp) - v(outn)
let zero = v(zero)
let dout = v(dout)
let refs = v(xbb.refh) - v(xbb.refl)
linearize ab cmp zero dout refs
set wr_singlescale
set wr_vecnames
wrdata offset.dat ab cmp zero dout refs
.endc

.end

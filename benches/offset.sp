kaowake chain offset after zeroing: trip point of kw_bb and kw_cmp read from the decisions

.include $ROOT/spice/kw_board.spice

* supplies and references, EN high from the start
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
ven enin 0 {vdd}
ren enin en 100
xrefs v vref kw_refs
ith ith 0 {ith_host}

* 8 MHz clock from 50 ohm, rising edges at 1 ns + k*125 ns
vclk clkr 0 PULSE(0 {vdd} 1n 0.2n 0.2n 62.3n 125n)
rclk clkr clk 50

* quiet antenna
rant ant 0 50

* kw_core_env with the comparator on the baseband as in kw_rx; kw_core at the top level, so
* that xcore.xdet.da is renamed for the extracted core
xmatch ant rfin 0 kw_match
xlna rfin rf iblna en zero vg vdd 0 kw_lna
xcore rf outa outb vg vg pg pg v vref iblna ibbb 0 0 0 0 en vdd 0 kw_core
xbb outa outb outp outn ith ibbb en zero vdd 0 kw_bb
xcmp outp outn clk en dout vdd 0 kw_cmp

* DOUT into one logic input with 20 fF, ZERO into the preamp and one logic input
xlp lo dout vddb vddb sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xln lo dout 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
cl dout 0 20f
xzinvp zerob zero vddb vddb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xzinvn zerob zero 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* The delay capacitor starts at 0.4 of the supply, under the sensing inverter's threshold
* (0.40 to 0.45 of it), so the operating point holds ZERO high and C_c at the zeroed level,
* and ZERO falls 0.2 to 0.9 us into the run. The run skips the 6 us of zeroing and keeps
* the switches' charge and the release.
.ic v(xbb.dly)={0.4*vdd}

* A - B: 5 mV on top of the detector's own offset while ZERO is high, then a ramp of 12 uV
* per clock from 0.15 mV to 0.75 mV above it (4 us to 10.25 us). It is a current between the
* detector's drains, and gd is set to one over the detector's transresistance before the
* transient. The trip is read to 6 uV either way, which adds 3.5 uV rms to a spread of
* about 40 uV a sample and halves the ramp's run time.
* The ramp starts 3 us after the latest release. The kick of the release settles within
* 0.5 us here, but a baseband ten times slower (the planted CF slip) still holds 7 mV of it
* at the comparator 1.2 us after ZERO falls, and its run must still give a figure.
.param offset=5m
vd d 0 ac 1 PWL(0 {offset} 3.5u {offset} 3.6u {offset + 0.15m} 4u {offset + 0.15m} 10.25u {offset + 0.75m})
gd xcore.xdet.db xcore.xdet.da d 0 0.1m

.control
set num_threads=1
save v(outa) v(outb) v(zero) v(dout) v(outp) v(outn) v(xbb.refh) v(xbb.refl)

ac lin 1 1k 1k
let transresistance = mag(v(outa) - v(outb))/@gd[gain]
alter @gd[gain] = 1/transresistance
print transresistance

* a largest step of 2 ns: at 5 ns the seed-6 sample at tt stopped on a time step too small
* at a clock edge (6.251 us)
tran 0.5n 10.35u 0 2n
let ab = v(outa) - v(outb)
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
